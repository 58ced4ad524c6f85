# =============================================================================
# bench_loop.py  training and tracking of a port looped on itself
# =============================================================================

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import tracking

LANES = 2
PERIOD = 3124              # ps, clk320 of loop_top.sv
INTERVAL = 128             # words, the least the register takes
LIMIT_CYCLES = 60000
BURSTS = 44                # tracking bursts compared with the model's twin
JUMPER_BASE = 3920         # lane 0's phase, 1/16 ps: deskew leaves its codes low in the range
JUMPER_SHIFT = 60          # codes lane 0 and its data then move down together, towards a jump
DRIFT = 12                 # 1/16 ps a burst: the data 3/8 code earlier, so lane 0 jumps up

# the stand-in's geometry (link_standin.sv), in 1/16 ps
UI = 390 * 16
MARGIN = 8 * 16
STEP = 512                 # 1/256 ps per code
DUTY = 48

# lane registers (wadiq_pkg.sv) and the twin's fields they hold
R_I, R_Q, R_WI, R_WQ, R_S, R_U, R_EQ0, R_EQ1, R_J = 0, 1, 4, 5, 9, 10, 11, 12, 13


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
    assert int(dut.pslverr.value) == 0, f"write of {address:#x} refused"
    dut.psel.value = 0
    dut.penable.value = 0


def fields(value, width):
    value = int(value)
    return [(value >> (width * lane)) & ((1 << width) - 1) for lane in range(LANES)]


def registers(dut, index):
    """A lane register of every lane, as signed values."""
    value = int(dut.port.lanes.regs[index].value)
    out = []
    for lane in range(LANES):
        field = (value >> (12 * lane)) & 0xFFF
        out.append(field - 0x1000 if field & 0x800 else field)
    return out


def state(dut):
    """Each lane's codes, kept edges, offsets and tracking state, as the
    twin's Lane: J is 1 for a marked lane, +4 down, +8 and +16 for the I and
    Q lines' guessed far edges."""
    names = ("i_code", "q_code", "low_i", "high_i", "offset_i", "low_q", "high_q", "offset_q")
    columns = [registers(dut, index) for index in (R_I, R_Q, R_S, R_U, R_EQ0, R_EQ1)]
    offsets = [registers(dut, index) for index in (R_WI, R_WQ)]
    jumps = registers(dut, R_J)
    lanes = []
    for lane in range(LANES):
        values = [column[lane] for column in columns]
        entry = dict(zip(names, values[:4] + [offsets[0][lane]] + values[4:] + [offsets[1][lane]]))
        j = jumps[lane]
        direction = -1 if j & 4 else 1
        entry["mark"] = direction if j & 1 else 0
        entry["unsure"] = [direction if j & 8 else 0, direction if j & 16 else 0]
        lanes.append(entry)
    return lanes


# -----------------------------------------------------------------------------
# The stand-in's windows, for the twin
# -----------------------------------------------------------------------------

class StandIn:
    """Where each line of each lane samples cleanly, as link_standin.sv
    decides, for the step and bases in force at each burst."""

    def __init__(self, dut, clock_i, clock_q):
        self.clock = (clock_i, clock_q)
        self.zero = (int(dut.link.duty_zero_i.value), int(dut.link.duty_zero_q.value))
        self.bases = [int(dut.link.gen_lane[lane].base.value) for lane in range(LANES)]
        self.q_skews = [int(dut.link.gen_lane[lane].q_skew.value) for lane in range(LANES)]
        self.plan = {}      # burst -> (step, bases)

    def clean(self, lane, line, codes, burst):
        step, bases = self.plan[burst]
        codes = np.asarray(codes)
        ok = np.ones(codes.shape, dtype=bool)
        for sampler in (line, line + 2):
            instant = bases[lane] + codes * step // 16
            if line:
                instant = instant + UI + self.q_skews[lane]
            if sampler >= 2:
                instant = instant + 2 * UI - (self.clock[line] - self.zero[line]) * DUTY
            part = np.mod(instant - sampler * UI, UI)
            ok &= (part >= MARGIN) & (part <= UI - MARGIN)
        return ok


class StandInTwin(tracking.Twin):
    """The model's tracking twin on the stand-in's windows of one lane."""

    def __init__(self, stand_in, lane):
        self.stand_in = stand_in
        self.lane_index = lane

    def clean(self, line, codes, vdd, temp):
        return self.stand_in.clean(self.lane_index, line, codes, int(vdd))

    def hand_off_after_jump(self, lane, vdd, temp):
        """The stand-in hands off on any edge_sel."""


# -----------------------------------------------------------------------------
# Test
# -----------------------------------------------------------------------------

@cocotb.test()
async def trains_and_tracks(dut):
    dut.link.gen_lane[0].base.value = JUMPER_BASE
    await Timer(20_000, unit="ps")
    dut.rst_n.value = 1
    await Timer(4 * PERIOD, unit="ps")
    await apb_write(dut, 0x020, INTERVAL)

    # waits by time, so that no Python runs in every cycle
    cycles = 0
    while not int(dut.trained.value):
        await Timer(256 * PERIOD, unit="ps")
        cycles += 256
        assert cycles < LIMIT_CYCLES, f"not trained after {cycles} cycles"
    dut._log.info("trained after %d words", cycles // 4)
    steps = fields(dut.port.lanes.failed_step.value, 3)
    assert int(dut.lane_failed.value) == 0, f"failed lanes {int(dut.lane_failed.value):#x} at steps {steps}"

    # the stand-in's reference window is 0 to 37..39 and its duty is zero
    # at clock references 22 (I) and 17 (Q)
    for ref in fields(dut.ref_codes.value, 6):
        assert 17 <= ref <= 20, f"reference codes {fields(dut.ref_codes.value, 6)}"
    clock_i, clock_q = int(dut.clock_ref_i.value), int(dut.clock_ref_q.value)
    assert abs(clock_i - 22) <= 1 and abs(clock_q - 17) <= 1, f"clock references {clock_i} {clock_q}"

    # every lane's codes in the middle of its own bit
    stand_in = StandIn(dut, clock_i, clock_q)
    i_codes, q_codes = fields(dut.i_codes.value, 9), fields(dut.q_codes.value, 9)
    for lane in range(LANES):
        for code, line in ((i_codes[lane], 0), (q_codes[lane], 1)):
            instant = stand_in.bases[lane] + code * STEP // 16 + line * (UI + stand_in.q_skews[lane])
            place = (instant - line * UI) % UI / UI
            assert abs(place - 0.5) < 0.06, f"lane {lane} line {line} at {place:.3f} UI of its bit"

    # lane 0 and its data moved down together, near the end of the range
    # (the stand-in's instants do not change): its registers set directly
    for index in (R_I, R_Q, R_S, R_U, R_EQ0, R_EQ1):
        value = int(dut.port.lanes.regs[index].value)
        dut.port.lanes.regs[index].value = (value & ~0xFFF) | (((value & 0xFFF) - JUMPER_SHIFT) & 0xFFF)
    stand_in.bases[0] += JUMPER_SHIFT * STEP // 16
    dut.link.gen_lane[0].base.value = stand_in.bases[0]

    # tracking: the stand-in drifts (data earlier, codes per UI fewer)
    # between bursts, and each lane's codes, edges and jump state follow the
    # twin's burst by burst, through lane 0's jump up
    await RisingEdge(dut.port.slots.burst_start)
    keys = ("i_code", "q_code", "low_i", "high_i", "offset_i", "low_q", "high_q", "offset_q", "mark", "unsure")
    lanes = [tracking.Lane(**start) for start in state(dut)]
    dut._log.info(f"tracking starts at {state(dut)}")
    twins = [StandInTwin(stand_in, lane) for lane in range(LANES)]
    mismatches = []
    skipped = 0
    late_seen = int(dut.lates.value)
    late_bursts = []
    bends = int(dut.bends.value)
    for burst in range(BURSTS):
        step = STEP + burst // 8
        bases = [base + DRIFT * burst for base in stand_in.bases]
        stand_in.plan[burst] = (step, bases)
        dut.link.step.value = step
        for lane in range(LANES):
            dut.link.gen_lane[lane].base.value = bases[lane]
        await RisingEdge(dut.port.slots.burst_start)
        after = state(dut)
        # a slot the program was not ready for carries no tracking burst
        ended = int(dut.bends.value) - bends
        bends += ended
        assert ended <= 1, f"{ended} tracking bursts ended in one slot"
        if not ended:
            skipped += 1
            continue
        tracking.port_burst(list(zip(twins, lanes)), int(dut.bend_line.value), burst, 0.0, burst)
        # a burst that ran out of burst words (which the twin does not
        # model) is not compared, and the twin takes the logic's state
        late = int(dut.lates.value) != late_seen
        late_seen = int(dut.lates.value)
        if late:
            late_bursts.append(burst)
        for lane in range(LANES):
            got = after[lane]
            differ = {key: (got[key], getattr(lanes[lane], key)) for key in keys
                      if got[key] != getattr(lanes[lane], key)}
            if differ:
                if not late:
                    mismatches.append((burst, lane, differ))
                kept = (lanes[lane].jumps_up, lanes[lane].jumps_down)
                lanes[lane] = tracking.Lane(**got)
                lanes[lane].jumps_up, lanes[lane].jumps_down = kept
    dut._log.info(f"tracking ends at {state(dut)}")
    dut._log.info(f"differences from the twin: {mismatches[:6]}; slots without a burst: {skipped}; "
                  f"late bursts {late_bursts}")
    jumped = [lane.jumps_up for lane in lanes]
    dut._log.info(f"jumps up by lane: {jumped}")
    assert jumped[0] >= 1, "lane 0 did not jump up in the twin"
    moves = int(dut.handoff_moves.value)
    assert moves == 0, f"{moves} cycles of hand-off searches while tracking on a stand-in without hand-off faults"
    last = int(dut.last_measured.value)
    dut._log.info(f"latest burst position measured: {last}")
    assert last <= 64, f"a burst measurement took bytes at slot position {last}, after the burst"
    assert not mismatches, f"{len(mismatches)} bursts differ from the twin, first {mismatches[:4]}"
    assert len(late_bursts) <= 3, f"bursts {late_bursts} ran out of burst words"

    assert int(dut.lane_failed.value) == 0, f"failed lanes {int(dut.lane_failed.value):#x} while tracking"
    for lane in range(LANES):
        received = int(dut.gen_words[lane].received.value)
        wrong = int(dut.gen_words[lane].wrong.value)
        assert received > BURSTS * (INTERVAL - 70) and wrong == 0, f"lane {lane}: {wrong} of {received} words wrong"
