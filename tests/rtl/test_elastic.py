# =============================================================================
# test_elastic.py  elastic buffer, no loss and no repeat over phases
# =============================================================================

from rtl_sim import run


def test_elastic_phase_sweep():
    run("wadiq_elastic", "bench_elastic", "elastic", parameters={"LANES": 2})
