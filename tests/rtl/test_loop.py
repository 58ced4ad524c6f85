# =============================================================================
# test_loop.py  training and tracking on the looped stand-in
# =============================================================================

from rtl_sim import run


def test_port_trains_and_tracks():
    run("loop_top", "bench_loop", "loop", parameters={"LANES": 2}, extra=("link_standin.sv", "loop_top.sv"))
