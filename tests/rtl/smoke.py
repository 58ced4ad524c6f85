# =============================================================================
# test_smoke.py  16-lane training on the behavioural stand-in lane
# =============================================================================

from rtl_sim import run


def test_sixteen_lanes_train():
    run("wadiq_port", "bench_smoke", "smoke")
