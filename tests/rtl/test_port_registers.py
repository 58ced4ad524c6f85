# =============================================================================
# test_port_registers.py  reset test and APB registers of wadiq_port
# =============================================================================

from rtl_sim import run


def test_reset_and_registers():
    run("wadiq_port", "bench_port_registers", "port_registers")
