# =============================================================================
# test_serdes.py  serialiser and deserialiser round trip
# =============================================================================

from rtl_sim import run


def test_rotated_round_trip():
    run("serdes_top", "bench_serdes", "serdes", extra=("serdes_top.sv",))
