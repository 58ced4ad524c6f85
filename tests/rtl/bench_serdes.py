# =============================================================================
# bench_serdes.py  32:8 and 8:32 round trip through a rotated stream
# =============================================================================

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

PERIOD = 3124
MSG_ALIGN = 0x50
MSG_DATA = 0x60
IDLE = 0x97B75092 ^ 0xFFFFFFFF


class Rotator:
    """Serial stream of the transmitted bytes of both lanes, handed back
    late by a number of bits a lane, a byte a cycle."""

    def __init__(self, delays):
        self.bits = [[0] * delay for delay in delays]

    def step(self, value):
        out = 0
        for lane, bits in enumerate(self.bits):
            byte = (value >> (8 * lane)) & 0xFF
            bits.extend((byte >> bit) & 1 for bit in range(8))
            out |= sum(bits[bit] << bit for bit in range(8)) << (8 * lane)
            del bits[:8]
        return out


async def ask(dut, message, link):
    """Holds a request until the transmitter serves it."""
    dut.request.value = 1
    dut.message.value = message
    while True:
        await cycle(dut, link)
        if int(dut.served.value):
            break
    dut.request.value = 0


async def cycle(dut, link, words=0):
    """One clk320 cycle: the words for this strobe go in mid-cycle, the
    rotated bytes leave just after the rising edge like a register's, and
    the caller reads the settled outputs of the new cycle."""
    await FallingEdge(dut.clk320)
    dut.tx_words.value = words
    following = link.step(int(dut.tx_bytes.value))
    await RisingEdge(dut.clk320)
    await Timer(100, unit="ps")
    dut.raw.value = following
    await Timer(900, unit="ps")


@cocotb.test()
async def rotated_round_trip(dut):
    generator = np.random.default_rng(3)
    cocotb.start_soon(Clock(dut.clk320, PERIOD, unit="ps").start())
    for rotation in (0, 1, 5, 11, 29, 38):
        # the second lane arrives 3 to 9 bits later than the first
        delays = (13 + rotation, 16 + rotation + rotation % 7)
        link = Rotator(delays)
        dut.rst_n.value = 0
        dut.request.value = 0
        dut.message.value = 0
        dut.tx_words.value = 0
        dut.raw.value = 0
        dut.delay.value = 0
        dut.common.value = 0
        for _ in range(3):
            await RisingEdge(dut.clk320)
        dut.rst_n.value = 1
        await ask(dut, MSG_ALIGN, link)

        # lane 0's delay in bits that puts the marker on the word strobe, at
        # least the lanes' spread, so that lane 1 waits that much less (the
        # port's alignment finds these itself)
        apart = delays[1] - delays[0]
        found = None
        for common in range(4):
            dut.common.value = common
            for delay in range(apart, 33):
                dut.delay.value = (delay - apart) << 6 | delay
                for count in range(20):
                    await cycle(dut, link)
                    if count > 2 and int(dut.is_marker.value) & 1 and int(dut.phase.value) == 0:
                        found = (common, delay)
                        break
                if found:
                    break
            if found:
                break
        assert found, f"rotation {rotation}: no marker on the strobe"
        # on the strobe, both lanes' words are the marker once a block
        markers = []
        for _ in range(32 * 4):
            await cycle(dut, link)
            if int(dut.phase.value) == 0:
                markers.append(int(dut.is_marker.value))
        assert markers[:32] == markers[:4] * 8 and sorted(markers[:4]) == [0, 0, 0, 3], \
            f"rotation {rotation}: markers {markers[:8]}"

        # user words after the first IDLE, compared word for word
        await ask(dut, MSG_DATA, link)
        sent, received, started = [], [], False
        for _ in range(4 * 120):
            strobe = int(dut.phase.value) == 0
            words = 0
            if strobe and int(dut.tx_ready.value):
                pair = [int(value) for value in generator.integers(0, 1 << 32, 2)]
                words = pair[1] << 32 | pair[0]
                sent.append(pair)
            if strobe:
                value = int(dut.words.value)
                pair = [value & 0xFFFF_FFFF, value >> 32]
                if started:
                    received.append(pair)
                started = started or pair == [IDLE, IDLE]
            await cycle(dut, link, words)
        assert started, f"rotation {rotation}: IDLE never on the strobe"
        assert len(received) > 80 and received == sent[:len(received)], f"rotation {rotation}: words differ"
