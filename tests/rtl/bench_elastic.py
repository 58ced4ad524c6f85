# =============================================================================
# bench_elastic.py  elastic buffer across rxclk320 phases
# =============================================================================

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

PERIOD = 3125          # ps
LANES = 2
PHASES = 16
WORDS = 200


async def feed(dut, count):
    """Counting bytes, launched after each rxclk320 rising edge."""
    value = 0
    while True:
        await FallingEdge(dut.rxclk320)
        dut.rx_bytes.value = ((value * 3 + 7) & 0xFF) << 8 | (value & 0xFF)
        value += 1
        count[0] = value


async def collect(dut, cycles):
    """Bytes read on clk320 while the buffer runs, and the slips seen."""
    seen, slips = [], 0
    for _ in range(cycles):
        await RisingEdge(dut.clk320)
        if int(dut.slip.value):
            slips += 1
        if int(dut.running.value):
            seen.append(int(dut.bytes.value))
    return seen, slips


def check_stream(seen, label):
    low = [value & 0xFF for value in seen]
    high = [value >> 8 for value in seen]
    assert len(low) > WORDS // 2, f"{label}: buffer never ran"
    for first, second in zip(low, low[1:]):
        assert (second - first) & 0xFF == 1, f"{label}: lost or repeated byte {first} -> {second}"
    for value, upper in zip(low, high):
        # lane 1 carries 3n + 7 for lane 0's n, so both lanes cross together
        assert upper in {((n * 3 + 7) & 0xFF) for n in range(value, 256 * 40, 256)}, label


async def start(dut, offset):
    dut.rst_n.value = 0
    dut.rx_rst_n.value = 0
    core = cocotb.start_soon(Clock(dut.clk320, PERIOD, period_high=PERIOD // 2, unit="ps").start())
    await Timer(offset, unit="ps")
    receive = cocotb.start_soon(Clock(dut.rxclk320, PERIOD, period_high=PERIOD // 2, unit="ps").start())
    count = [0]
    feeder = cocotb.start_soon(feed(dut, count))
    await Timer(5 * PERIOD, unit="ps")
    dut.rst_n.value = 1
    dut.rx_rst_n.value = 1
    return core, receive, feeder


@cocotb.test()
async def phase_sweep(dut):
    """Sixteen fixed phases of rxclk320 over one clk320 period."""
    for step in range(PHASES):
        offset = step * PERIOD // PHASES + 37
        tasks = await start(dut, offset)
        seen, slips = await collect(dut, WORDS)
        for task in tasks:
            task.cancel()
        check_stream(seen, f"phase {offset} ps")
        assert slips == 0, f"phase {offset} ps: {slips} slips"


@cocotb.test()
async def slow_wander(dut):
    """rxclk320 wanders a third of a period each way and back."""
    dut.rst_n.value = 0
    dut.rx_rst_n.value = 0
    core = cocotb.start_soon(Clock(dut.clk320, PERIOD, period_high=PERIOD // 2, unit="ps").start())

    async def wandering():
        shift = 0
        direction = 4
        while True:
            dut.rxclk320.value = 1
            await Timer(PERIOD // 2, unit="ps")
            dut.rxclk320.value = 0
            await Timer(PERIOD // 2 + direction, unit="ps")
            shift += direction
            if abs(shift) >= PERIOD // 3:
                direction = -direction

    await Timer(900, unit="ps")
    receive = cocotb.start_soon(wandering())
    count = [0]
    feeder = cocotb.start_soon(feed(dut, count))
    await Timer(5 * PERIOD, unit="ps")
    dut.rst_n.value = 1
    dut.rx_rst_n.value = 1
    seen, slips = await collect(dut, 1200)
    for task in (core, receive, feeder):
        task.cancel()
    check_stream(seen, "wander")
    assert slips == 0, f"wander: {slips} slips"
