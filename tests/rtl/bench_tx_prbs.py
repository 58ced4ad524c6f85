# =============================================================================
# bench_tx_prbs.py  transmit PRBS-7 against the project's generator
# =============================================================================

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

from wadiq.prbs import prbs7

PERIOD = 3124


@cocotb.test()
async def lanes_send_prbs7_after_reset(dut):
    dut.rst_n.value = 0
    dut.phase.value = 0
    dut.interval.value = 4096
    dut.request.value = 0
    dut.message.value = 0
    dut.tx_words.value = 0
    cocotb.start_soon(Clock(dut.clk320, PERIOD, unit="ps").start())
    for _ in range(2):
        await RisingEdge(dut.clk320)
    dut.rst_n.value = 1
    received = [[], []]
    for cycle in range(60):
        dut.phase.value = cycle % 4
        await RisingEdge(dut.clk320)
        value = int(dut.tx_bytes.value)
        received[0].append(value & 0xFF)
        received[1].append(value >> 8)

    # lane 0 is PRBS-7 from the all-ones state after the reset's zero bytes,
    # lane 1 the same one byte later
    bits = prbs7(8 * 60)
    expected = [int(np.dot(bits[8 * i:8 * i + 8], 1 << np.arange(8))) for i in range(60)]
    start = next(index for index, value in enumerate(received[0]) if value)
    assert start <= 2, f"lane 0 starts at byte {start}"
    assert received[0][start:start + 50] == expected[:50], f"lane 0: {received[0][start:start + 6]}"
    assert received[1][start + 1:start + 51] == expected[:50], f"lane 1: {received[1][start:start + 6]}"
