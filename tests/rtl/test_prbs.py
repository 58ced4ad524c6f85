# =============================================================================
# test_prbs.py  PRBS-7 generator and checker
# =============================================================================

from rtl_sim import run


def test_checker_counts_an_error_once():
    run("wadiq_rx", "bench_prbs", "prbs_checker", parameters={"LANES": 2})


def test_generator_matches_reference():
    run("wadiq_tx", "bench_tx_prbs", "prbs_generator", parameters={"LANES": 2})
