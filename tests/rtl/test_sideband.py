# =============================================================================
# test_sideband.py  sideband handshake with delayed wires
# =============================================================================

from rtl_sim import run


def test_sideband_handshake():
    run("wadiq_sideband", "bench_sideband", "sideband")
