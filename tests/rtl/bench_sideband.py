# =============================================================================
# bench_sideband.py  four-phase sideband handshake over delayed wires
# =============================================================================

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

PERIOD = 3124


class Wire:
    """A wire delayed by a whole number of clk320 cycles."""

    def __init__(self, delay):
        self.line = [0] * max(delay, 1)

    def step(self, value):
        self.line.append(value)
        return self.line.pop(0)


async def setup(dut, setup_cycles=32):
    dut.rst_n.value = 0
    dut.setup_cycles.value = setup_cycles
    dut.start.value = 0
    dut.request_message.value = 0
    dut.sb_ack_in.value = 0
    dut.sb_req_in.value = 0
    dut.sb_msg_in.value = 0
    dut.served.value = 0
    cocotb.start_soon(Clock(dut.clk320, PERIOD, unit="ps").start())
    for _ in range(3):
        await RisingEdge(dut.clk320)
    dut.rst_n.value = 1


async def exchange(dut, messages, req_delay, msg_delay, ack_delay, far_awake=0, seed=1):
    """Sends each message through the loop; returns the messages that the
    responder took, in order, and the cycles used."""
    chooser = random.Random(seed)
    req_wire, ack_wire = Wire(req_delay), Wire(ack_delay)
    msg_wire = Wire(msg_delay)
    taken, pending = [], list(messages)
    serve_in = None
    for cycle in range(20000):
        # signals are read and driven mid-cycle, clear of the rising edge
        await FallingEdge(dut.clk320)
        if int(dut.done.value):
            pending.pop(0)
            if not pending:
                return taken, cycle

        # far side not yet out of reset: its ack and request sensing stay low
        awake = cycle >= far_awake
        dut.sb_req_in.value = req_wire.step(int(dut.sb_req_out.value)) if awake else 0
        dut.sb_msg_in.value = msg_wire.step(int(dut.sb_msg_out.value))
        dut.sb_ack_in.value = ack_wire.step(int(dut.sb_ack_out.value) if awake else 0)

        dut.start.value = 0
        if pending and not int(dut.busy.value):
            dut.request_message.value = pending[0]
            dut.start.value = 1
        dut.served.value = 0
        if int(dut.request.value):
            if serve_in is None:
                serve_in = chooser.randint(0, 30)
                taken.append(int(dut.message.value))
            elif serve_in == 0:
                dut.served.value = 1
                serve_in = None
            else:
                serve_in -= 1
    raise AssertionError(f"handshake stuck with {len(pending)} messages left")


@cocotb.test()
async def delayed_wires(dut):
    messages = [0x10, 0x20, 0x31, 0x40, 0x50, 0x60, 0x70]
    for req_delay, msg_delay, ack_delay in ((1, 1, 1), (40, 60, 70), (200, 225, 5), (3, 30, 150)):
        await setup(dut)
        taken, cycles = await exchange(dut, messages, req_delay, msg_delay, ack_delay)
        assert taken == messages, f"delays {req_delay}/{msg_delay}/{ack_delay}: took {taken}"
        assert int(dut.sb_req_out.value) == 0 and int(dut.sb_ack_out.value) == 0


@cocotb.test()
async def far_die_late(dut):
    """A far die that leaves reset 5000 cycles late still gets every message."""
    await setup(dut)
    messages = [0x10, 0x20]
    taken, cycles = await exchange(dut, messages, 20, 20, 20, far_awake=5000)
    assert taken == messages and cycles > 5000


@cocotb.test()
async def message_skew_beyond_setup_is_not_hidden(dut):
    """A message wire slower than req by more than the set-up time is read
    too early; the requester's set-up register must cover the skew."""
    await setup(dut, setup_cycles=4)
    taken, _ = await exchange(dut, [0x20, 0x40], 1, 60, 1)
    assert taken != [0x20, 0x40]
    await setup(dut, setup_cycles=80)
    taken, _ = await exchange(dut, [0x20, 0x40], 1, 60, 1)
    assert taken == [0x20, 0x40]
