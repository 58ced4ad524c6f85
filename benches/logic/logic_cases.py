# =============================================================================
# logic_cases.py  cocotb cases of the two-die logic bench
# =============================================================================

import json
import os
import re
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from harness import (LANES, WORD_CYCLES, BenchFailure, Port, Registers, Scenario, run_case, unknown_outputs,
                     window_centring)
from model import centring, parameters, rx
from model import clock as model_clock
from model.link import front_end
from model.port import RESET_REF, UI

ROOT = Path(__file__).resolve().parents[2]
RESULTS = Path(os.environ.get("WADIQ_LOGIC_RESULTS", "results"))
TABLES = Path(os.environ.get("WADIQ_TABLE_DIR", ROOT / "model" / "tables"))

TYPICAL = "tt_1p20V_25C"
SLOW    = "ss_1p14V_125C"
FAST    = "ff_1p26V_m40C"

OUTPUTS = ("word_strobe", "tx_ready", "rx_words", "rx_valid", "tx_bytes", "ref_codes", "i_codes", "q_codes",
           "edge_sel", "clock_ref_i", "clock_ref_q", "sb_req_out", "sb_msg_out", "sb_ack_out", "prdata",
           "pready", "pslverr", "trained", "lane_failed")

# -----------------------------------------------------------------------------
# Registers of the port (wadiq_regs.sv) and its package's constants
# -----------------------------------------------------------------------------
PACKAGE_NAMES = ("INTERVAL_MIN", "TRACK_INTERVAL", "BURST_WORDS", "TRACK_SEARCH_CODES")


def package_constants(path, names=PACKAGE_NAMES):
    """Integer localparams of the logic's package; raises when one is missing."""
    found = {name: int(value) for name, value in
             re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", Path(path).read_text())}
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no localparam {', '.join(missing)}")
    return found


PACKAGE = package_constants(ROOT / "rtl" / "wadiq_pkg.sv")

A_CONTROL  = 0x000
A_STATUS   = 0x004
A_MASK     = 0x008
A_CLOCK    = 0x010
A_TIMEOUT0 = 0x014
A_TRACKING = 0x020
A_LIMITS   = 0x024
A_LANES    = 0x100       # 16 bytes a lane: status, codes, errors, window

CONTROL_STOPPED = 0x14   # training off, tracking on, locked checker

STEPS = {0: None, 1: "reference", 2: "codes_per_ui", 3: "duty", 4: "iq", 5: "deskew", 6: "align",
         7: "tracking"}

# -----------------------------------------------------------------------------
# Limits of the cases, in clk320 cycles or words
# -----------------------------------------------------------------------------
TRAIN_CYCLES     = 600_000       # reset release to trained
TRAFFIC_CYCLES   = 40_000        # trained to user words on every trained lane
COMPARED_WORDS   = 512           # user words compared after training
LATE_RECEIVER_PS = 100_000_000   # die B's reset release after die A's
BAD_LANE         = 12            # Q 1.5 UI late
IQ_SKEW_SEED     = 12
OPEN_LANE        = 5             # held low at the transmitter
USER_SHARE       = 0.8           # of the user words that the slots leave, at least
CENTRE_UI        = 0.10          # largest offset of the sampling point from the window centre
MARGIN_UI        = 0.25          # least distance from the sampling point to a window edge
QUADRATURE_S     = 12e-12        # largest ph1 - ph0 - 1 UI, the specification's I/Q row


def user_share(interval):
    """Share of a slot's words left for user words when every slot holds a
    burst: its control word, the burst and the IDLE word after it."""
    return (interval - PACKAGE["BURST_WORDS"] - 2) / interval


def table(corner):
    path = TABLES / f"{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"parameter table {path} is missing")
    return str(path)


# -----------------------------------------------------------------------------
# Steps shared by the cases
# -----------------------------------------------------------------------------

async def train(port, record):
    """Starts the port and waits for die B to end its training. Returns the
    word time from die B's reset release to trained."""
    await port.start()
    released = port.word_time()
    if not await port.wait_for(lambda p: p.status["trained"], TRAIN_CYCLES):
        raise BenchFailure(f"die B did not end training within {TRAIN_CYCLES} cycles")
    words = port.word_time() - released
    record.details["released_word"] = released
    record.details["training_words"] = words
    record.figures["training_words"] = words
    return words


async def lane_steps(port):
    """Failed step of each lane of die B, from its lane status registers."""
    registers = Registers(port.dut, "b")
    steps = []
    for lane in range(LANES):
        value, error = await registers.read(A_LANES + 16 * lane)
        if error:
            raise BenchFailure(f"lane {lane} status read answered pslverr")
        failed = bool(value & 1)
        step = STEPS.get((value >> 1) & 7)
        steps.append(step if failed else None)
    return steps


async def lane_windows(port):
    """Codes per UI and the lowest left window edge below the codes and the
    highest above them, of each lane of die B (LANE_WINDOW)."""
    registers = Registers(port.dut, "b")
    windows = []
    for lane in range(LANES):
        value, _ = await registers.read(A_LANES + 16 * lane + 12)
        windows.append({"codes_per_ui": value & 0x1FF, "low_edge": (value >> 9) & 0x1FF,
                        "high_edge": (value >> 18) & 0x1FF})
    return windows


async def compare_words_start(port, record, lanes=range(LANES)):
    """Waits until user words flow on the given lanes, then starts the
    comparison of streams."""
    wanted = np.zeros(LANES, dtype=bool)
    wanted[list(lanes)] = True

    def flowing(p):
        return p.status["tx_ready"] and np.all(p.status["rx_valid"][wanted & ~p.status["lane_failed"]])

    if not await port.wait_for(flowing, TRAFFIC_CYCLES):
        raise BenchFailure("user words did not start on every trained lane within "
                           f"{TRAFFIC_CYCLES} cycles (rx_valid {port.status['rx_valid'].astype(int).tolist()})")
    record.details["traffic_start_word"] = port.word_time()
    port.start_words()


async def compare_words(port, record, lanes, words=COMPARED_WORDS):
    """User words on the given lanes after training: each lane must deliver
    a run of words sent in order, with none lost, repeated or wrong."""
    lanes = list(lanes)
    await compare_words_start(port, record, lanes)
    await port.run(words * WORD_CYCLES)
    streams = port.stop_words()
    record.details["words_received"] = streams.received.tolist()
    record.details["word_events"] = streams.events
    errors = streams.errors(lanes)
    record.check(errors == 0, f"{errors} user words lost, repeated or wrong: {streams.events[:5]}")
    least = int(USER_SHARE * user_share(PACKAGE["TRACK_INTERVAL"]) * words)
    short = [lane for lane in lanes if streams.received[lane] < least]
    record.check(not short, f"lanes {short} delivered fewer than {least} of {words} words")
    others = [lane for lane in range(LANES) if lane not in lanes and streams.received[lane]]
    record.check(not others, f"lanes {others} delivered words although they should be masked")
    return streams


async def settle(port, lanes):
    """Waits until every given lane that has not failed carries user words,
    so that its codes are the tracked ones and not a burst's edge search.
    Returns the codes."""
    wanted = np.zeros(LANES, dtype=bool)
    wanted[list(lanes)] = True

    def carrying(p):
        return np.all(p.status["rx_valid"][wanted & ~p.status["lane_failed"]])

    if not await port.wait_for(carrying, TRAFFIC_CYCLES):
        raise BenchFailure(f"lanes {np.flatnonzero(wanted & ~port.status['rx_valid']).tolist()} carried no "
                           f"user words within {TRAFFIC_CYCLES} cycles")
    return {name: (value.copy() if isinstance(value, np.ndarray) else value)
            for name, value in port.controls.items()}


def check_flags(port, record, expected):
    """Lanes flagged failed, now and at any time, against the expected set."""
    now = set(np.flatnonzero(port.status["lane_failed"]).tolist())
    ever = set(np.flatnonzero(port.failed_seen).tolist())
    record.details["failed_lanes"] = sorted(now)
    record.check(now == set(expected), f"failed lanes {sorted(now)}, expected {sorted(expected)}")
    record.check(ever == set(expected), f"lanes ever flagged {sorted(ever)}, expected {sorted(expected)}")


def check_clock(port, record):
    """The clock references stay where the received I clock runs."""
    low, high = port.table.clock_lane.running_codes
    values = [(entry["clock_ref_i"], entry["clock_ref_q"]) for _, entry in port.trace]
    outside = [pair for pair in values if not (low <= pair[0] <= high and low <= pair[1] <= high)]
    record.check(not outside, f"clock references left the running range {low}..{high}: {outside[:3]}")
    record.check(port.stopped_batches == 0, f"rxclk320 stood still for {port.stopped_batches} batches")


def check_range(record, lanes, codes, windows):
    """Each trained lane's codes lie between the lowest left window edge
    below them and the highest above them (LANE_WINDOW [17:9] and [26:18]),
    inside the code range."""
    outside = []
    for lane in lanes:
        low, high = windows[lane]["low_edge"], windows[lane]["high_edge"]
        for name in ("i_code", "q_code"):
            if not low <= codes[name][lane] < high:
                outside.append(f"lane {lane} {name} {int(codes[name][lane])} edges {low} {high}")
    record.check(not outside, f"trained codes lie outside their window edges: {outside}")


def check_centring(port, record, lanes, codes):
    """Each trained lane samples near the middle of its common window on the
    model, and far enough from either edge."""
    early, late = port.link.open_window(codes)
    offset, margin = window_centring(early[lanes], late[lanes])
    record.details["window_offset_ui"] = np.round(offset, 3).tolist()
    record.details["window_margin_ui"] = np.round(margin, 3).tolist()
    bad = [lane for lane, value in zip(lanes, offset) if abs(value) > CENTRE_UI]
    record.check(not bad, f"lanes {bad} sample {np.round(offset, 3).tolist()} UI off their window centre")
    narrow = [lane for lane, value in zip(lanes, margin) if value < MARGIN_UI]
    record.check(not narrow, f"lanes {narrow} sample within {MARGIN_UI} UI of a window edge")


def check_quadrature(port, record, lanes, codes):
    error = port.quadrature_error_s(lanes, codes)
    record.details["quadrature_ps"] = np.round(error * 1e12, 2).tolist()
    bad = [lane for lane, value in zip(lanes, error) if abs(value) > QUADRATURE_S]
    record.check(not bad, f"lanes {bad} end {np.round(error * 1e12, 1).tolist()} ps out of quadrature")


def good_lanes(excluded=()):
    return [lane for lane in range(LANES) if lane not in excluded]


async def clean_training(dut, record, corner, scenario=None, failed=()):
    """Training followed by the checks that every training case shares."""
    scenario = scenario or Scenario(table(corner))
    port = Port(dut, scenario)
    await train(port, record)
    steps = await lane_steps(port)
    record.details["failed_steps"] = steps
    record.details["windows"] = await lane_windows(port)

    # words, centring and quadrature on the lanes that trained, so that a
    # lane failed by mistake costs no wait
    good = [lane for lane in good_lanes(failed) if not port.status["lane_failed"][lane]]
    await compare_words(port, record, good)
    codes = await settle(port, good)
    good = [lane for lane in good if not port.status["lane_failed"][lane]]
    check_flags(port, record, failed)
    check_range(record, good, codes, record.details["windows"])
    check_centring(port, record, good, codes)
    check_quadrature(port, record, good, codes)
    check_clock(port, record)
    record.details["codes"] = codes
    np.savez_compressed(RESULTS / f"{record.name}_trace.npz", **trace_arrays(port.trace))
    port.stop()
    return port, steps


# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------

RESET_HELD     = 8       # clk320 cycles in reset
RESET_RELEASED = 256     # clk320 cycles checked after release
RESET_CODES = (("ref_codes", 6, 24), ("i_codes", 9, 256), ("q_codes", 9, 256), ("edge_sel", 1, 0),
               ("clock_ref_i", 6, 24), ("clock_ref_q", 6, 24))


@cocotb.test()
async def reset_outputs(dut):
    """Every output of both dies is 0 or 1 from the first clock edge in
    reset, and the analog controls come up at their reset codes."""

    async def body(record):
        port = Port(dut, Scenario(table(TYPICAL), reset_cycles=RESET_HELD))
        unknown = set()
        edge = RisingEdge(dut.clk320_b)

        def sample():
            for die, instance in (("die_a", dut.side_a.die), ("die_b", dut.die_b)):
                for name in OUTPUTS:
                    if unknown_outputs({name: str(getattr(instance, name).value)}):
                        unknown.add(f"{die}.{name}")

        await port.start_clocks()
        checked = 0
        for cycle in range(RESET_HELD):
            await edge
            await ReadOnly()
            sample()
            checked += 1
            if cycle == 0:
                for name, width, expected in RESET_CODES:
                    text = str(getattr(dut.die_b, name).value)
                    if unknown_outputs({name: text}):
                        continue
                    values = [int(text[len(text) - width * (k + 1):len(text) - width * k], 2)
                              for k in range(len(text) // width)]
                    record.check(all(value == expected for value in values),
                                 f"{name} {values} in reset, expected {expected}")
        await port.release_resets()
        for _ in range(RESET_RELEASED):
            await edge
            await ReadOnly()
            sample()
            checked += 1
        port.stop()

        record.figures["reset_unknown_outputs"] = len(unknown)
        record.details["unknown"] = sorted(unknown)
        record.details["edges_checked"] = checked
        record.check(not unknown, f"outputs unknown after reset: {sorted(unknown)}")

    await run_case("reset_outputs", dut, body, RESULTS)


# -----------------------------------------------------------------------------
# Registers
# -----------------------------------------------------------------------------

# address, value out of range, reason
# address, the refused value made from the register's present one, reason
BAD_WRITES = ((A_TRACKING, lambda value: PACKAGE["INTERVAL_MIN"] - 1, "tracking interval below its least"),
              (A_TRACKING, lambda value: value | 0x1_0000, "tracking interval wider than 16 bits"),
              (A_LIMITS, lambda value: value & ~0x3F, "trim limit 0"),
              (A_LIMITS, lambda value: (value & ~0x3F) | 33, "trim limit above 32/64 UI"),
              (A_LIMITS, lambda value: (value & ~0xFF_0000) | (7 << 16), "settle below 8 cycles"),
              (A_CONTROL, lambda value: value | 0x20, "control bit 5"),
              (A_TIMEOUT0, lambda value: value & 0xFFFF, "CPU time-out 0"),
              (A_MASK, lambda value: value | 0x1_0000, "mask bit beyond the lanes"),
              (A_CLOCK, lambda value: value | 0x40, "clock reference above 63"),
              (A_LANES + 16 * 3 + 4, lambda value: value | 0x0200_0000, "lane codes bit 25"),
              (A_LANES + 16 * 3 + 8, lambda value: 1, "error counter write other than 0"),
              (A_STATUS, lambda value: 0, "status is read-only"),
              (A_LANES + 16 * 3, lambda value: 0, "lane status is read-only"),
              (0x030, lambda value: 0, "unmapped address"),
              (A_LANES + 16 * LANES, lambda value: 0, "lane beyond the port"))
KEPT = (A_CONTROL, A_MASK, A_CLOCK, A_TIMEOUT0, A_TIMEOUT0 + 4, A_TIMEOUT0 + 8, A_TRACKING, A_LIMITS,
        A_LANES + 16 * 3 + 4)


@cocotb.test()
async def registers_out_of_range(dut):
    """Writes out of range or to read-only and unmapped addresses answer
    pslverr and change nothing; a write in range takes effect."""

    async def body(record):
        port = Port(dut, Scenario(table(TYPICAL)))
        await port.start()
        await port.run(64)
        registers = Registers(dut, "b")

        # training stopped, so that no register moves by itself
        record.check(await registers.write(A_CONTROL, CONTROL_STOPPED) == 0, "control write answered pslverr")
        await port.run(64)

        async def snapshot():
            values = {}
            for address in KEPT:
                value, error = await registers.read(address)
                record.check(not error, f"read of {address:#05x} answered pslverr")
                values[address] = value
            return values

        before = await snapshot()
        controls = dict(port.controls)
        for address, refused, reason in BAD_WRITES:
            present = before[address] if address in before else 0
            value = refused(present) & 0xFFFF_FFFF
            error = await registers.write(address, value)
            record.check(error == 1, f"write {value:#x} to {address:#05x} ({reason}) answered no pslverr")
        after = await snapshot()
        for address in KEPT:
            record.check(after[address] == before[address],
                         f"register {address:#05x} changed from {before[address]:#x} to {after[address]:#x}")
        await port.run(16)
        record.check(port.controls["clock_ref_i"] == controls["clock_ref_i"]
                     and np.array_equal(port.controls["i_code"][3:4], controls["i_code"][3:4]),
                     "a refused write moved an analog control")

        # one write in range takes effect
        error = await registers.write(A_TRACKING, 512)
        value, _ = await registers.read(A_TRACKING)
        record.check(error == 0 and value == 512, f"interval write of 512 read back {value} (pslverr {error})")
        port.stop()

    await run_case("registers_out_of_range", dut, body, RESULTS)


# -----------------------------------------------------------------------------
# Training at the three tables
# -----------------------------------------------------------------------------

@cocotb.test()
async def train_typical(dut):
    await run_case("train_typical", dut, lambda record: clean_training(dut, record, TYPICAL), RESULTS)


@cocotb.test()
async def train_slow(dut):
    await run_case("train_slow", dut, lambda record: clean_training(dut, record, SLOW), RESULTS)


@cocotb.test()
async def train_fast(dut):
    await run_case("train_fast", dut, lambda record: clean_training(dut, record, FAST), RESULTS)


# -----------------------------------------------------------------------------
# Lane 12 with Q 1.5 UI late (DR-1)
# -----------------------------------------------------------------------------
# Lanes 3 and 4 are healthy with 15 ps of Q skew either way and sampler 0's
# instant at code 0 placed 10 ps before a data edge, which must still reach
# quadrature within one delay step.

EDGE_LEAD_S = 10e-12
HEALTHY_Q_S = 15e-12


def skew_before_edge(table_path, lead_s):
    """Lane skew that puts sampler 0's instant at code 0 lead_s ahead of a
    data edge, wrapped into half a UI either way."""
    table = parameters.load(table_path)
    front = front_end(table)
    threshold = float(rx.reference(table, centring.reference_code(table, front)))
    at = float(centring.instants(table, front, 0, 0, RESET_REF, RESET_REF)[0])
    skew = np.mod(at - centring.crossing_s(front, threshold) + lead_s, UI)
    return float(skew - UI if skew >= UI / 2 else skew)


async def iq_late(dut, record, corner):
    path = table(corner)
    q_skew = np.zeros(LANES)
    q_skew[BAD_LANE] = 1.5 * UI
    q_skew[3] = HEALTHY_Q_S
    q_skew[4] = -HEALTHY_Q_S
    lane_skew = np.random.default_rng(IQ_SKEW_SEED).uniform(-20e-12, 20e-12, LANES)
    lane_skew[7] = 0.0
    lane_skew[[3, 4]] = skew_before_edge(path, EDGE_LEAD_S)
    record.details["lane_skew_ps"] = np.round(lane_skew * 1e12, 1).tolist()
    port, steps = await clean_training(dut, record, corner,
                                       Scenario(path, q_skew_s=q_skew, lane_skew_s=lane_skew),
                                       failed=(BAD_LANE,))
    record.check(steps[BAD_LANE] == "iq", f"lane {BAD_LANE} failed at {steps[BAD_LANE]}, expected iq")
    step = model_clock.line_range(port.table) / 511
    healthy = [lane for lane in (3, 4) if not port.status["lane_failed"][lane]]
    error = port.quadrature_error_s(healthy, record.details["codes"])
    record.check(np.all(np.abs(error) <= step), f"lanes {healthy} end {np.round(error * 1e12, 2).tolist()} ps "
                                                f"out of quadrature, more than one step of {step * 1e12:.2f} ps")


@cocotb.test()
async def iq_late_lane_slow(dut):
    await run_case("iq_late_lane_slow", dut, lambda record: iq_late(dut, record, SLOW), RESULTS)


@cocotb.test()
async def iq_late_lane_fast(dut):
    await run_case("iq_late_lane_fast", dut, lambda record: iq_late(dut, record, FAST), RESULTS)


# -----------------------------------------------------------------------------
# Clock-to-data phase over one UI at fast (SR-1)
# -----------------------------------------------------------------------------
# Sixteen lanes at sixteen phases a sixteenth of a UI apart, in one training;
# lane 7 keeps phase 0 as the reference lane.

@cocotb.test()
async def phase_sweep_fast(dut):
    async def body(record):
        skew = ((np.arange(LANES) - 7) % LANES) / LANES * UI
        record.details["lane_skew_ps"] = np.round(skew * 1e12, 1).tolist()
        await clean_training(dut, record, FAST, Scenario(table(FAST), lane_skew_s=skew))

    await run_case("phase_sweep_fast", dut, body, RESULTS)


# -----------------------------------------------------------------------------
# Receiver out of reset 100 us late (SR-4)
# -----------------------------------------------------------------------------

@cocotb.test()
async def late_receiver(dut):
    async def body(record):
        await clean_training(dut, record, TYPICAL,
                             Scenario(table(TYPICAL), receiver_late_ps=LATE_RECEIVER_PS))

    await run_case("late_receiver", dut, body, RESULTS)


# -----------------------------------------------------------------------------
# Clocks from the reset reference, one lane failing reference search (DR-6)
# -----------------------------------------------------------------------------

@cocotb.test()
async def reference_failure(dut):
    async def body(record):
        scenario = Scenario(table(TYPICAL), open_lanes=(OPEN_LANE,))
        port, steps = await clean_training(dut, record, TYPICAL, scenario, failed=(OPEN_LANE,))
        record.check(steps[OPEN_LANE] == "reference",
                     f"lane {OPEN_LANE} failed at {steps[OPEN_LANE]}, expected reference")

        first = port.trace[0][1]
        record.check(first["clock_ref_i"] == 24 and first["clock_ref_q"] == 24,
                     f"clock references {first['clock_ref_i']}, {first['clock_ref_q']} at reset, expected 24")
        record.check(bool(port.link.clock_running(24, 24)), "the model's clocks do not run at code 24")

        # the clock references when the codes-per-UI search first moves an I code
        passed = good_lanes((OPEN_LANE,))
        for _, entry in port.trace:
            if np.any(entry["i_code"] != 256):
                total = int(np.sum(entry["ref_code"][passed]))
                mean = (total + len(passed) // 2) // len(passed)
                record.details["reference_mean"] = mean
                record.details["clock_refs_after_search"] = (entry["clock_ref_i"], entry["clock_ref_q"])
                record.check(entry["clock_ref_i"] == mean and entry["clock_ref_q"] == mean,
                             f"clock references {entry['clock_ref_i']}, {entry['clock_ref_q']} after reference "
                             f"search, expected the mean {mean} of the {len(passed)} lanes that passed")
                break
        else:
            record.check(False, "no I code ever left its reset value")

    await run_case("reference_failure", dut, body, RESULTS)


# -----------------------------------------------------------------------------
# Training for other benches (wadiq.train)
# -----------------------------------------------------------------------------

def trace_arrays(trace):
    """The code trace as arrays against word time."""
    arrays = {"word_time": np.array([time for time, _ in trace], dtype=float)}
    for name in ("ref_code", "i_code", "q_code", "edge_sel"):
        arrays[name] = np.array([entry[name] for _, entry in trace], dtype=np.int16)
    for name in ("clock_ref_i", "clock_ref_q"):
        arrays[name] = np.array([entry[name] for _, entry in trace], dtype=np.int16)
    return arrays


@cocotb.test()
async def training(dut):
    """One clean training with the arguments that wadiq.train wrote."""

    async def body(record):
        arguments = json.loads(Path(os.environ["WADIQ_TRAINING"]).read_text())
        skew = arguments.get("lane_skew_s")
        q_skew = arguments.get("q_skew_s")
        offset = arguments.get("ref_offset_codes")
        scenario = Scenario(arguments["table"], seed=int(arguments["seed"]), loop=bool(arguments["loop"]),
                            q_skew_s=None if q_skew is None else np.asarray(q_skew, dtype=float),
                            lane_skew_s=None if skew is None else np.asarray(skew, dtype=float),
                            phase_s=float(arguments["phase_s"]),
                            ref_offset_codes=None if offset is None else np.asarray(offset, dtype=int))
        port = Port(dut, scenario)
        words = await train(port, record)
        steps = await lane_steps(port)
        values = port.offset_reference(port.controls)
        record.details["lanes"] = [{"ref_code": int(values["ref_code"][lane]),
                                    "i_code": int(values["i_code"][lane]),
                                    "q_code": int(values["q_code"][lane]),
                                    "edge_sel": int(values["edge_sel"][lane]),
                                    "failed_step": steps[lane]} for lane in range(LANES)]
        record.details["clock_ref_i"] = values["clock_ref_i"]
        record.details["clock_ref_q"] = values["clock_ref_q"]
        np.savez_compressed(RESULTS / "training_trace.npz", **trace_arrays(port.trace))
        port.stop()

    await run_case("training", dut, body, RESULTS)


# -----------------------------------------------------------------------------
# Tracking through a ramp, with a jump in each direction (SR-3, SR-5, DR-3, DR-7)
# -----------------------------------------------------------------------------
# Supply and temperature move from the fast corner's towards the slow
# corner's until some lane's sampling point has drifted 0.3 UI, which
# changes the delay-line step by about 7 %. Every lane's Q carries 0.2 UI of
# imbalance, alternately early and late, so that Q must be followed on its
# own edges to stay in quadrature.
# The lane whose codes sit highest after training has its data delayed and
# the lane whose codes sit lowest has it advanced, at a rate the tracking can
# follow and with the supply and temperature drift of its sampling point
# taken out, until each jumps. A lane jumps when the left edge of either
# line's window below or above its code comes within the tracking search's
# reach of a code end.

RAMP_INTERVAL   = PACKAGE["INTERVAL_MIN"]    # words between bursts
RAMP_RATE       = 0.8                        # codes per pair of bursts (the tracking moves one at most)
RAMP_END        = (1.14, 125.0)              # supply and temperature of the slow corner
RAMP_DRIFT_UI   = 0.3                        # largest drift of a sampling point over the ramp
RAMP_UPDATE     = 256                        # clk320 cycles between updates of the ramp
RAMP_MARGIN     = 24                         # codes past the point where a lane jumps (the
                                             # window narrows by some 7 % over the ramp)
RAMP_SETTLE     = 16                         # bursts after the ramp's end
RAMP_IMBALANCE  = 0.2                        # UI of Q skew
RAMP_SKEW_BOUND = 2.5 * UI                   # largest lane skew the ramp may set


def jump_distances(values, windows, per_ui):
    """Codes each lane must still move up, and down, before a left edge of
    one of its lines' windows comes within the tracking's reach of a code end
    and the lane jumps: LANE_WINDOW holds the lowest left edge below the
    lane's codes and the highest above them."""
    reach = PACKAGE["TRACK_SEARCH_CODES"] + 2
    up = np.array([(511 - reach) - window["high_edge"] + 1 for window in windows], dtype=float)
    down = np.array([window["low_edge"] - reach + 1 for window in windows], dtype=float)
    return up, down


def jumps(moves, per_ui):
    """(word time, lane, direction) of every move of a lane's I code under
    user traffic by more than half a UI of codes; direction -1 for a jump
    down."""
    return [(time, lane, 1 if after > before else -1) for time, lane, before, after in moves
            if before >= 0 and abs(after - before) > per_ui / 2]


def sampling_drift_s(port, values, lanes, vdd, temp):
    """How far each lane's sampling point moves against its data when the
    environment goes from the table's corner to (vdd, temp), codes held."""
    table = port.table

    def instant(v, t):
        phases, _ = model_clock.sampling_phases(table, values["i_code"], values["q_code"], values["clock_ref_i"],
                                                values["clock_ref_q"], port.link.q_skew_s, v, t)
        return phases[:, 0] - model_clock.data_shift(table, v, t)

    return (instant(vdd, temp) - instant(table.corner.vdd, table.corner.temp))[lanes]


@cocotb.test()
async def tracking_ramp(dut):
    async def body(record):
        skew = ((np.arange(LANES) - 7) % LANES) / LANES * UI - UI / 2
        skew[7] = 0.0
        q_skew = np.where(np.arange(LANES) % 2 == 0, RAMP_IMBALANCE, -RAMP_IMBALANCE) * UI
        q_skew[7] = 0.0
        scenario = Scenario(table(FAST), lane_skew_s=skew, q_skew_s=q_skew, skew_bound_s=RAMP_SKEW_BOUND)
        port = Port(dut, scenario)

        await port.start_clocks()
        await port.cycles(scenario.reset_cycles, "a")
        await port.release_resets()
        for die in ("a", "b"):
            record.check(await Registers(dut, die).write(A_TRACKING, RAMP_INTERVAL) == 0,
                         f"die {die.upper()} refused the tracking interval")
        released = port.word_time()
        if not await port.wait_for(lambda p: p.status["trained"], TRAIN_CYCLES):
            raise BenchFailure(f"die B did not end training within {TRAIN_CYCLES} cycles")
        record.details["training_words"] = record.figures["training_words"] = port.word_time() - released
        record.details["failed_steps"] = await lane_steps(port)
        record.details["windows"] = await lane_windows(port)
        check_flags(port, record, ())

        # lanes to ramp, and how far
        registers = Registers(dut, "b")
        per_ui = np.array([(await registers.read(A_LANES + 16 * lane + 12))[0] & 0x1FF for lane in range(LANES)])
        record.details["codes_per_ui"] = per_ui.tolist()
        trained = np.flatnonzero(~port.status["lane_failed"])
        if trained.size == 0:
            raise BenchFailure("no lane of die B trained")
        values = await settle(port, trained)
        up_left, down_left = jump_distances(values, record.details["windows"], per_ui)
        up = int(trained[np.argmin(up_left[trained])])
        down = int(trained[np.argmin(down_left[trained])])
        codes_up = max(up_left[up], 0) + RAMP_MARGIN
        codes_down = max(down_left[down], 0) + RAMP_MARGIN
        shift_up = codes_up / per_ui[up] * UI
        shift_down = codes_down / per_ui[down] * UI
        # the supply and temperature go part of the way to the slow corner's,
        # so that no lane's sampling point drifts more than RAMP_DRIFT_UI,
        # which the other lanes follow alone
        vdd0, temp0 = port.table.corner.vdd, port.table.corner.temp
        drift = sampling_drift_s(port, values, list(range(LANES)), *RAMP_END)
        share = min(1.0, RAMP_DRIFT_UI * UI / float(np.max(np.abs(drift))))
        end = (vdd0 + share * (RAMP_END[0] - vdd0), temp0 + share * (RAMP_END[1] - temp0))
        drift = drift * share
        codes_drift = float(np.max(np.abs(drift) / UI * per_ui))
        per_pair = 2 * RAMP_INTERVAL * WORD_CYCLES / RAMP_UPDATE
        environment_updates = max(1, int(np.ceil(codes_drift / RAMP_RATE * per_pair)))
        skew_updates = max(1, int(np.ceil(max(codes_up, codes_down) / RAMP_RATE * per_pair)))
        record.details["ramp"] = {"up_lane": up, "down_lane": down, "codes_up": float(codes_up),
                                  "codes_down": float(codes_down), "codes_drift": codes_drift,
                                  "vdd_end": end[0], "temp_end": end[1],
                                  "environment_updates": environment_updates, "skew_updates": skew_updates,
                                  "drift_ps": np.round(drift[[up, down]] * 1e12, 1).tolist()}
        start_codes = {name: values[name].copy() for name in ("i_code", "q_code")}

        # a ramped lane's data stops moving once it has jumped; the ramp ends
        # when the environment has arrived and both have jumped or run out
        await compare_words_start(port, record, trained)
        settle_updates = int(RAMP_SETTLE * per_pair / 2)
        pushed = {up: 0.0, down: 0.0}
        directions = {up: 1, down: -1}
        shifts = {up: shift_up, down: shift_down}
        settle_left = None
        found = []
        looked = len(port.traffic_moves)
        for update in range(1, max(environment_updates, skew_updates) + settle_updates + 1):
            found += jumps(port.traffic_moves[looked:], per_ui.min())
            looked = len(port.traffic_moves)
            moved = {lane for _, lane, _ in found}
            for lane in pushed:
                if lane not in moved:
                    pushed[lane] = min(1.0, update / skew_updates)
            arrived = min(1.0, update / environment_updates)
            port.link.set_environment(vdd0 + arrived * (end[0] - vdd0), temp0 + arrived * (end[1] - temp0))
            lanes_skew = skew.copy()
            for lane in pushed:
                lanes_skew[lane] += arrived * drift[lane] + directions[lane] * pushed[lane] * shifts[lane]
            port.link.set_skews(lane_skew_s=lanes_skew)
            await port.run(RAMP_UPDATE)
            if port.status["lane_failed"][[up, down]].any():
                break
            done = arrived == 1.0 and all(lane in moved or pushed[lane] == 1.0 for lane in pushed)
            if settle_left is None and done:
                settle_left = settle_updates
            if settle_left is not None:
                settle_left -= 1
                if settle_left < 0:
                    break
        found += jumps(port.traffic_moves[looked:], per_ui.min())
        seen = {direction for _, _, direction in found}

        streams = port.stop_words()
        record.details["failed_steps_after"] = await lane_steps(port)
        record.details["jumps"] = found
        record.details["traffic_moves"] = len(port.traffic_moves)
        record.details["words_received"] = streams.received.tolist()
        record.details["word_events"] = streams.events
        record.check(-1 in seen, "no lane jumped down at the top of the code range")
        record.check(1 in seen, "no lane jumped up at the bottom of the code range")
        errors = streams.errors(trained)
        record.check(errors == 0, f"{errors} user words lost, repeated or wrong through the ramp: "
                                  f"{streams.events[:5]}")
        least = int(USER_SHARE * user_share(RAMP_INTERVAL) * (port.word_time() - port.words_from))
        short = [int(lane) for lane in trained if streams.received[lane] < least]
        record.check(not short, f"lanes {short} delivered fewer than {least} words through the ramp")
        check_flags(port, record, ())

        # Q followed on its own: the I-Q difference in codes changed with the step
        still = [int(lane) for lane in trained if not port.status["lane_failed"][lane]]
        values = await settle(port, still)
        before = start_codes["i_code"] - start_codes["q_code"]
        after = values["i_code"] - values["q_code"]
        record.details["iq_difference"] = {"start": before.tolist(), "end": after.tolist()}
        record.details["failed_at_word"] = port.failed_at
        check_quadrature(port, record, still, values)

        # Q held at its trained distance from I in codes would be this far out
        rigid = dict(values, q_code=np.clip(values["i_code"] - before, 0, 511))
        rigid_error = port.quadrature_error_s(still, rigid)
        error = port.quadrature_error_s(still, values)
        step = model_clock.line_range(port.table) / 511
        record.details["rigid_quadrature_ps"] = np.round(rigid_error * 1e12, 2).tolist()
        loose = [lane for lane, mine, fixed in zip(still, error, rigid_error)
                 if abs(mine) > max(2 * step, abs(fixed) / 2)]
        record.check(not loose, f"lanes {loose} keep Q no better than at a fixed code distance from I")
        check_centring(port, record, still, values)
        check_clock(port, record)
        np.savez_compressed(RESULTS / "tracking_ramp_trace.npz", **trace_arrays(port.trace))
        port.stop()

    await run_case("tracking_ramp", dut, body, RESULTS)
