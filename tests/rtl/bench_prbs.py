# =============================================================================
# bench_prbs.py  PRBS-7 checks and measurements of the receive path
# =============================================================================

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

from wadiq.prbs import prbs7

PERIOD = 3124
LANES = 2
MEAS_SAMPLE, MEAS_ERR, MEAS_ONES, MEAS_ZEROS, MEAS_LOW, MEAS_HIGH = 0, 1, 2, 3, 5, 6


def byte_of(bits, index):
    return int(np.dot(bits[8 * index:8 * index + 8], 1 << np.arange(8)))


async def setup(dut, locked):
    for name in ("raw", "phase", "words_on", "search", "search_shift", "delay", "common", "meas_clear",
                 "meas_accumulate", "meas_done", "kind", "select", "shift", "pattern_kind", "count_enable",
                 "clear_count"):
        getattr(dut, name).value = 0
    dut.locked_check.value = locked
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk320, PERIOD, unit="ps").start())
    for _ in range(3):
        await RisingEdge(dut.clk320)
    dut.rst_n.value = 1


async def window(dut, streams, kind, select=0, shift=0, count=False):
    """Plays one stream a lane, a byte a cycle: the first 6 bytes as settle
    (clear), the rest measured. Returns the outcome and garbled bits."""
    dut.kind.value = kind
    dut.select.value = select
    dut.shift.value = shift
    length = len(streams[0]) // 8
    for index in range(length):
        dut.raw.value = sum(byte_of(bits, index) << (8 * lane) for lane, bits in enumerate(streams))
        dut.meas_clear.value = int(index < 6)
        dut.meas_accumulate.value = int(index >= 6)
        dut.count_enable.value = int(count and index >= 6)
        await RisingEdge(dut.clk320)
    dut.meas_accumulate.value = 0
    dut.count_enable.value = 0
    dut.meas_done.value = 1
    await RisingEdge(dut.clk320)
    dut.meas_done.value = 0
    await RisingEdge(dut.clk320)
    return int(dut.outcome.value), int(dut.garbled.value)


def counts(dut):
    value = int(dut.error_counts.value)
    return [(value >> (16 * lane)) & 0xFFFF for lane in range(LANES)]


async def clear_counts(dut):
    dut.clear_count.value = (1 << LANES) - 1
    await RisingEdge(dut.clk320)
    dut.clear_count.value = 0
    await RisingEdge(dut.clk320)


@cocotb.test()
async def locked_counts_once(dut):
    await setup(dut, locked=1)
    for rotation in (0, 3, 13, 30):
        clean = prbs7(8 * 38 + 64)[rotation:rotation + 8 * 38]
        other = prbs7(8 * 38 + 64, seed=0x35)[:8 * 38]
        await clear_counts(dut)
        outcome, _ = await window(dut, [clean, other], MEAS_ERR, select=0xF, count=True)
        assert outcome == 0, f"rotation {rotation}: errors on clean streams ({outcome:#x})"
        assert counts(dut) == [0, 0], f"rotation {rotation}: counts {counts(dut)} on clean streams"

        # one wrong bit on lane 0, in sampler (position mod 4)
        position = 8 * 20 + 5 + rotation % 3
        sampler = position % 4
        wrong = clean.copy()
        wrong[position] ^= 1
        await clear_counts(dut)
        await window(dut, [wrong, other], MEAS_ERR, select=0xF, count=True)
        assert counts(dut) == [1, 0], f"rotation {rotation}: one error counted {counts(dut)}"
        outcome, _ = await window(dut, [wrong, other], MEAS_ERR, select=1 << sampler)
        assert outcome == 1, f"rotation {rotation}: sampler {sampler} not flagged"
        outcome, _ = await window(dut, [wrong, other], MEAS_ERR, select=0xF & ~(1 << sampler))
        assert outcome == 0, f"rotation {rotation}: other samplers flagged"


@cocotb.test()
async def self_synchronised_counts_three(dut):
    """A self-synchronised checker sees one error at n, n + 6 and n + 7."""
    await setup(dut, locked=0)
    bits = prbs7(8 * 38 + 64)[5:5 + 8 * 38]
    bits[8 * 20 + 2] ^= 1
    await clear_counts(dut)
    await window(dut, [bits, bits], MEAS_ERR, select=0xF, count=True)
    assert counts(dut) == [3, 3], f"self-synchronised counts {counts(dut)}"


@cocotb.test()
async def wrong_polynomial_is_caught(dut):
    """A stream that is not PRBS-7 must not pass as clean, and enough such
    bytes mark the window as a hand-off fault."""
    await setup(dut, locked=1)
    generator = np.random.default_rng(7)
    noise = generator.integers(0, 2, 8 * 38).astype(np.uint8)
    clean = prbs7(8 * 38)
    dut.pattern_kind.value = 3
    await clear_counts(dut)
    outcome, garbled = await window(dut, [noise, clean], MEAS_ERR, select=0xF, count=True)
    assert outcome == 1, "random stream read as clean"
    assert garbled == 1, f"random stream not taken as a hand-off fault ({garbled:#x})"
    assert counts(dut)[0] > 50 and counts(dut)[1] == 0, f"counts {counts(dut)}"


@cocotb.test()
async def levels_and_samples(dut):
    """Ones and zeros counted by whole bytes, and one sampler's majority."""
    await setup(dut, locked=1)
    ones = np.ones(8 * 38, dtype=np.uint8)
    zeros = np.zeros(8 * 38, dtype=np.uint8)
    outcome, _ = await window(dut, [ones, zeros], MEAS_ONES, shift=3)
    assert outcome == 0b01, f"ones read {outcome:#x}"
    outcome, _ = await window(dut, [ones, zeros], MEAS_ZEROS, shift=3)
    assert outcome == 0b10, f"zeros read {outcome:#x}"

    # sampler 1 reads ones on lane 0 and zeros on lane 1; samplers 0 and 2 the opposite
    toggled = np.tile([0, 1, 0, 0], 2 * 38).astype(np.uint8)
    outcome, _ = await window(dut, [toggled, 1 - toggled], MEAS_SAMPLE, select=1, shift=3)
    assert outcome == 0b01, f"sampler 1 read {outcome:#x}"
    outcome, _ = await window(dut, [toggled, 1 - toggled], MEAS_SAMPLE, select=2, shift=3)
    assert outcome == 0b10, f"sampler 2 read {outcome:#x}"


def moved(bits, samplers, by):
    """The stream as read with the given samplers (serial position mod 4)
    one bit early (by -1) or late (by 1)."""
    result = bits.copy()
    for position in range(1, len(bits) - 1):
        if position % 4 in samplers:
            result[position] = bits[position + by]
    return result


@cocotb.test()
async def line_edges_are_steps(dut):
    """LOW flags a line that reads the bit before its own or after it, HIGH
    flags a line that reads its own bit rather than the next one, each on
    every window, and the self-synchronised flags pass all of them."""
    await setup(dut, locked=1)
    bits = prbs7(8 * 38 + 64)[9:9 + 8 * 38]
    for line, samplers, select in (("I", (0, 2), 0x5), ("Q", (1, 3), 0xA)):
        early, late = moved(bits, samplers, -1), moved(bits, samplers, 1)
        for name, stream, low, high in (("own bit", bits, 0, 1), ("bit before", early, 1, 1),
                                        ("bit after", late, 1, 0)):
            outcome, _ = await window(dut, [stream, bits], MEAS_ERR, select=select)
            assert outcome == 0, f"{line} line reading the {name}: self-synchronised flags {outcome:#x}"
            outcome, _ = await window(dut, [stream, bits], MEAS_LOW, select=select)
            assert outcome == low, f"{line} line reading the {name}: LOW read {outcome:#x}"
            outcome, _ = await window(dut, [stream, late], MEAS_HIGH, select=select)
            assert outcome == high, f"{line} line reading the {name}: HIGH read {outcome:#x}"
