# =============================================================================
# bench_smoke.py  16-lane training on a behavioural stand-in lane
# =============================================================================

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

LANES = 16
PERIOD_PS = 3124             # clk320 in the simulator, 8 UI
UI = 390.625                 # ps of the stand-in's own time axis
CLOCK = 4 * UI
BAD_LANE = 12                # Q arrives 1.5 UI late
INTERVAL = 256               # words, shortened so that bursts come often
LIMIT_CYCLES = 60000
S_BURST = 11                 # sequencer state waiting for a burst slot


# -----------------------------------------------------------------------------
# Stand-in for the analog lane (test only)
# -----------------------------------------------------------------------------
# Not a model of the circuits: just enough behaviour for training to act on.
# Each sampler takes the bit under its instant from the codes plus 5 ps rms
# of jitter, compares a 430 mV or 0 mV level with the reference plus a fixed
# offset, and the hand-off garbles a byte whose edge_sel does not fit the
# ph0-to-rxclk320 offset.

class StandInLink:
    STEP_PS = 2.0            # delay-line step
    BASE_PS = 60.0           # ph0 at code 0 against the data bit grid
    JITTER_PS = 5.0
    HIGH_MV = 430.0
    REF_STEP_MV = 11.0
    RXCLK_PS = 900.0
    SELECT = (550.0, 1330.0)
    MARGIN_PS = 250.0
    LATENCY_UI = 40

    def __init__(self, seed=5):
        generator = np.random.default_rng(seed)
        self.random = np.random.default_rng(seed + 1)
        self.skew = generator.uniform(-20, 20, LANES)
        self.q_skew = generator.uniform(-8, 8, LANES)
        self.q_skew[BAD_LANE] = 1.5 * UI
        self.offset_mv = generator.normal(0, 6, (LANES, 4))
        self.bits = np.zeros((LANES, 1 << 20), dtype=np.uint8)
        self.sent = 0
        self.received = 0
        self.key = None

    def send(self, tx_bytes):
        self.bits[:, self.sent:self.sent + 8] = (tx_bytes[:, None] >> np.arange(8)) & 1
        self.sent += 8

    def plan(self, controls):
        """Sampling instants of the eight byte bits against the byte start,
        and whether each lane's hand-off holds."""
        ref, i_code, q_code, edge, clock_i, clock_q = controls
        duty_i = 15.0 - 2.5 * (clock_i - 24)
        duty_q = -10.0 - 2.5 * (clock_q - 24)
        ph0 = self.BASE_PS + i_code * self.STEP_PS + self.skew
        ph1 = self.BASE_PS + UI + q_code * self.STEP_PS + self.skew + self.q_skew
        phases = np.stack([ph0, ph1, ph0 + 2 * UI + duty_i, ph1 + 2 * UI + duty_q], axis=1)
        offset = np.mod(self.RXCLK_PS - ph0, CLOCK)
        low, high = self.SELECT
        lower = np.where(edge == 1, low - self.MARGIN_PS, high - self.MARGIN_PS)
        upper = np.where(edge == 1, high + self.MARGIN_PS, low + CLOCK + self.MARGIN_PS)
        lag = lower + np.mod(offset - lower, CLOCK)
        valid = lag < upper
        anchor = self.RXCLK_PS - lag - ph0
        samplers = np.arange(8) % 4
        groups = np.arange(8) // 4
        instants = anchor[:, None] + groups[None, :] * CLOCK + phases[:, samplers]
        threshold = ref[:, None] * self.REF_STEP_MV + self.offset_mv[:, samplers]
        return instants, valid, threshold

    def receive(self, key, controls_of):
        if key != self.key:
            self.key = key
            self.instants, self.valid, self.threshold = self.plan(controls_of())
        start = self.received * 8 * UI - self.LATENCY_UI * UI
        jitter = self.random.normal(0.0, self.JITTER_PS, self.instants.shape)
        index = np.floor((start + self.instants + jitter) / UI).astype(np.int64)
        index = np.clip(index, 0, self.sent - 1)
        bits = np.take_along_axis(self.bits[:, :max(self.sent, 1)], index, axis=1)
        level = bits * self.HIGH_MV
        decisions = (level > self.threshold).astype(np.uint8)
        garbled = self.random.integers(0, 2, decisions.shape, dtype=np.uint8)
        decisions = np.where(self.valid[:, None], decisions, garbled)
        self.received += 1
        return decisions @ (1 << np.arange(8))

    def centre_error(self, controls, lane):
        """Distance of sampler 0's instant from its bit centre, in UI."""
        instants, _, _ = self.plan(controls)
        position = instants[lane, 0] / UI
        return abs(position - np.floor(position) - 0.5)


# -----------------------------------------------------------------------------
# Harness
# -----------------------------------------------------------------------------

def unpack(value, width):
    value = int(value)
    mask = (1 << width) - 1
    return np.array([(value >> (width * lane)) & mask for lane in range(LANES)], dtype=np.int64)


def controls_of(dut):
    return (unpack(dut.ref_codes.value, 6), unpack(dut.i_codes.value, 9), unpack(dut.q_codes.value, 9),
            unpack(dut.edge_sel.value, 1), int(dut.clock_ref_i.value), int(dut.clock_ref_q.value))


class Wire:
    def __init__(self, delay):
        self.line = [0] * delay

    def step(self, value):
        self.line.append(value)
        return self.line.pop(0)


async def apb_write(dut, address, data):
    await FallingEdge(dut.clk320)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = data
    await FallingEdge(dut.clk320)
    dut.penable.value = 1
    await FallingEdge(dut.clk320)
    assert int(dut.pslverr.value) == 0
    dut.psel.value = 0
    dut.penable.value = 0


@cocotb.test()
async def sixteen_lanes_train(dut):
    link = StandInLink()
    for name in ("tx_words", "rx_bytes", "sb_ack_in", "sb_req_in", "sb_msg_in", "psel", "penable",
                 "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk320, PERIOD_PS, unit="ps").start())
    await Timer(1100, unit="ps")
    cocotb.start_soon(Clock(dut.rxclk320, PERIOD_PS, unit="ps").start())

    # sideband looped back through 20-cycle wires; rx bytes from the stand-in
    # are driven after each rxclk320 edge, controls are read once a word
    request, message, acknowledge = Wire(20), Wire(20), Wire(20)
    state = {"trained_at": None, "sent": {}, "received": {}, "bursts": 0}
    generator = np.random.default_rng(11)

    def lanes_of(value, width):
        return np.frombuffer(int(value).to_bytes(LANES * width, "little"),
                             dtype=np.uint8 if width == 1 else np.uint32).astype(np.int64)

    async def run_link():
        cycle = 0
        key = None
        while True:
            await FallingEdge(dut.clk320)
            cycle += 1
            link.send(lanes_of(dut.tx_bytes.value, 1))
            dut.sb_req_in.value = request.step(int(dut.sb_req_out.value))
            dut.sb_msg_in.value = message.step(int(dut.sb_msg_out.value))
            dut.sb_ack_in.value = acknowledge.step(int(dut.sb_ack_out.value))
            if cycle % 2 == 1:
                key = (int(dut.ref_codes.value), int(dut.i_codes.value), int(dut.q_codes.value),
                       int(dut.edge_sel.value), int(dut.clock_ref_i.value), int(dut.clock_ref_q.value))
            received = link.receive(key, lambda: controls_of(dut))
            dut.rx_bytes.value = int.from_bytes(received.astype(np.uint8).tobytes(), "little")
            state["bursts"] += int(dut.slots.burst_start.value)
            if int(dut.word_strobe.value):
                if int(dut.tx_ready.value):
                    words = generator.integers(0, 1 << 32, LANES, dtype=np.uint64)
                    dut.tx_words.value = int.from_bytes(words.astype(np.uint32).tobytes(), "little")
                    for lane in range(LANES):
                        state["sent"].setdefault(lane, []).append(int(words[lane]))
                valid = int(dut.rx_valid.value)
                if valid:
                    words = lanes_of(dut.rx_words.value, 4)
                    for lane in range(LANES):
                        if valid >> lane & 1:
                            state["received"].setdefault(lane, []).append(int(words[lane]))

    cocotb.start_soon(run_link())
    for _ in range(8):
        await RisingEdge(dut.clk320)
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk320)
    await apb_write(dut, 0x020, INTERVAL)
    assert int(dut.registers.interval.value) == INTERVAL

    # training, with the word at which each step starts
    cycle = 0
    step = -1
    while cycle < LIMIT_CYCLES:
        await RisingEdge(dut.clk320)
        cycle += 1
        if cycle % 64:
            continue
        now = int(dut.sequencer.step.value)
        if now != step:
            dut._log.info("step %d from word %d", now, cycle // 4)
            step = now
        if int(dut.trained.value):
            state["trained_at"] = cycle
            break
    assert state["trained_at"], f"not trained after {cycle} cycles (pc {int(dut.sequencer.pc.value)})"
    dut._log.info("trained after %d cycles, %d words", cycle, cycle // 4)

    # tracking bursts and user words
    await Timer(INTERVAL * 4 * 5 * PERIOD_PS, unit="ps")
    await FallingEdge(dut.clk320)

    # between bursts, so that no search has a code away from its centre
    for _ in range(INTERVAL * 8):
        if int(dut.sequencer.state.value) == S_BURST:
            break
        await FallingEdge(dut.clk320)

    failed = int(dut.lane_failed.value)
    controls = controls_of(dut)
    steps = unpack(dut.lanes.failed_step.value, 3)
    report = [(lane, failed >> lane & 1, int(steps[lane]),
               int(controls[1][lane]), int(controls[2][lane]), int(controls[0][lane]), int(controls[3][lane]))
              for lane in range(LANES)]
    dut._log.info("lanes (lane, failed, step, i, q, ref, edge_sel): %s", report)
    dut._log.info("clock references %d %d, tracking bursts %d", controls[4], controls[5], state["bursts"])

    assert state["bursts"] >= 4, f"{state['bursts']} tracking bursts"
    assert failed == 1 << BAD_LANE, f"failed lanes {failed:#06x}, want lane {BAD_LANE} alone"
    assert int(steps[BAD_LANE]) == 4, "bad lane not flagged at I/Q"

    # the stand-in's levels put the reference midway at code 19.5, and its
    # duty error is zero at clock references 30 (I) and 20 (Q)
    refs = controls[0][np.arange(LANES) != BAD_LANE]
    assert 18 <= int(np.median(refs)) <= 21, f"reference codes {refs}"
    assert abs(controls[4] - 30) <= 1 and abs(controls[5] - 20) <= 1, "duty trim off"
    for lane in range(LANES):
        if lane == BAD_LANE:
            continue
        assert link.centre_error(controls, lane) < 0.2, f"lane {lane} samples off centre"
        sent = state["sent"].get(lane, [])
        got = state["received"].get(lane, [])
        assert len(got) > 200, f"lane {lane}: {len(got)} user words received"
        if got != sent[:len(got)]:
            first = next(index for index, (a, b) in enumerate(zip(got, sent)) if a != b)
            raise AssertionError(f"lane {lane}: user word {first} of {len(got)} differs: "
                                 f"{[hex(v) for v in got[first:first + 3]]} "
                                 f"against {[hex(v) for v in sent[first:first + 3]]}")
