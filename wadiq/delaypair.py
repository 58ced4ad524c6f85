# =============================================================================
# delaypair.py  delay of both delay lines at every code
# =============================================================================

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wadiq.errors import checked_series, checked_time, crossing_times
from wadiq.raw import last_plot
from wadiq.spice import SimulationError, corner_from_environment, defines, pair_net, run_deck

# -----------------------------------------------------------------------------
# Bench timing
# -----------------------------------------------------------------------------

UI = 390.625e-12
PERIOD = 4 * UI
CODES = 512
CODE_BITS = 9
LAST_CODE = CODES - 1

SOURCE_OHMS = 50
CLOCK_EDGE = 32e-12          # 10-90 %, as a 40 ps linear edge
CODE_EDGE = 24e-12           # 10-90 %, as a 30 ps linear edge
START = 200e-12
WARM_PERIODS = 3

# A 10 ps step keeps each code step within 0.2 ps of a 2 ps run at the slow
# corner and 0.3 ps at the fast one. A 20 ps step scatters them by 0.7 ps.
MAX_STEP = 10e-12
LOADS = ("clock_buffer", "delay_line_load", "sampler")

# A code change must wait until the last measured edge has left the loaded
# nodes. It is placed CLEARANCE after that edge is expected at the phase
# output, and the run fails if the edge reached the output more than
# LATE_LIMIT after the change: every corner leaves at least 90 ps between the
# last loaded node and the output.
CLEARANCE = 30e-12
LATE_LIMIT = 40e-12

# A change that switches this many cells on each node or more gets a third
# period: at the slow corner the second edge after such a change still reads
# up to 2.3 ps slow.
LONG_SETTLE_CELLS = 7
RAISED_NODE_SHARE = 0.12

# Pilot: line I holds code 0 and line Q code 511 from the operating point,
# and both are measured on rising edge PILOT_EDGE. A held code 511 swallows
# its first few pulses, and a code change inside the pilot can swallow one
# too, so edges are paired through the turn between the two segments: each
# segment takes less than a period at every code, so the first edge after
# another is its own. The last two measured edges must agree within
# PILOT_SETTLED.
PILOT_EDGE = WARM_PERIODS + 6
PILOT_SETTLED = 5e-12
TURNS = {"i": "xpair.xline_i.turn", "q": "xpair.xline_q.turn"}

# The first code of a deck holds from the operating point, and its last two
# warm-up edges must agree within twice the scatter of the run's time step at
# the fast corner (0.3 ps at 10 ps, 0.7 ps at 20 ps).
STARTUP_TOLERANCE = {10e-12: 0.6e-12, 20e-12: 1.4e-12}

DECKS = 4
RETIMER_INPUT = 10e-15
PHASE_WIRE = 10e-15
SAMPLER_INPUTS = (0.41, 0.39)
OTHER_LANES = 15

SAVED = ("v(in_i)", "v(in_q)", "v(ph0)", "v(ph1)")


# -----------------------------------------------------------------------------
# Code schedule
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Estimate:
    """Clock source to line input, and line input to phase output at codes 0 and 511."""
    buffer: float
    low: float
    high: float

    def delay(self, code):
        return self.low + (self.high - self.low) * code / LAST_CODE


@dataclass(frozen=True)
class Slot:
    code: int
    change: float | None     # when clock I's code bus switches to code
    edge: float              # clock I source crossing of the measured rising edge


def switched_cells(previous, code):
    """Cells switched on and off at each loaded node by a code change."""
    return (previous ^ code) >> 2


def checked_codes(codes):
    codes = [int(code) for code in codes]
    if not codes:
        raise ValueError("no codes to sweep")
    if any(code < 0 or code > LAST_CODE for code in codes):
        raise ValueError(f"codes must lie in 0..{LAST_CODE}")
    return codes


def schedule(codes, estimate, start=START):
    """One slot a code. The first code holds from the operating point through
    WARM_PERIODS edges. Every later code switches once the previous measured
    edge has left the line, and is measured on the second rising edge after
    that, or later where the change switches many cells or comes too late for
    the falling edge before the measured one."""
    codes = checked_codes(codes)
    edge = start + WARM_PERIODS * PERIOD
    slots = [Slot(codes[0], None, edge)]
    for previous, code in zip(codes, codes[1:]):
        change = edge + estimate.buffer + estimate.delay(previous) + CLEARANCE
        periods = 3 if switched_cells(previous, code) >= LONG_SETTLE_CELLS else 2
        while change > latest_change(edge + periods * PERIOD, estimate, code):
            periods += 1
        edge += periods * PERIOD
        slots.append(Slot(code, change, edge))
    return slots


def latest_change(edge, estimate, code):
    """The falling edge half a period before the measured one must find the
    new code at the line's first node that it raises, which lies at least
    RAISED_NODE_SHARE of the line delay from the input."""
    return edge - PERIOD / 2 + estimate.buffer + RAISED_NODE_SHARE * estimate.delay(code) - CODE_EDGE


def stop_time(slots, estimate):
    return slots[-1].edge + PERIOD / 4 + estimate.buffer + estimate.delay(slots[-1].code) + PERIOD / 2


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def clock_source(name, node, delay, vdd):
    """Free-running clock with smooth 32 ps edges, rising through vdd/2 at
    START + delay + n * PERIOD. It sets no breakpoints, so ngspice keeps its
    step on every clock edge."""
    gain = 2.197 / (CLOCK_EDGE * 2 * np.pi / PERIOD)
    return (f"b{name} {node} 0 v = {vdd / 2:.6g} * (1 + tanh({gain:.5f} * "
            f"sin({2 * np.pi / PERIOD:.9e} * (time - {START + delay:.9e}))))")


def code_sources(prefix, slots, offset, vdd):
    """Code bus of one line, each bit through SOURCE_OHMS. Every switch is a
    smooth step centred on the slot's change, so the bus sets no breakpoint
    that would cut ngspice's step while the other line's edge is measured."""
    width = CODE_EDGE / 2.197
    lines = []
    for bit in range(CODE_BITS):
        terms = [f"{vdd * ((slots[0].code >> bit) & 1):.6g}"]
        for before, slot in zip(slots, slots[1:]):
            old, new = (before.code >> bit) & 1, (slot.code >> bit) & 1
            if old != new:
                sign = "+" if new else "-"
                terms.append(f"{sign} {vdd / 2:.6g} * (1 + tanh((time - {slot.change + offset:.9e}) / {width:.4e}))")
        lines.append(f"b{prefix}{bit} {prefix}_source{bit} 0 v = {terms[0]}")
        lines += [f"+ {term}" for term in terms[1:]]
        lines.append(f"r{prefix}{bit} {prefix}_source{bit} {prefix}{bit} {SOURCE_OHMS}")
    return lines


def deck_body(slots, estimate, vdd, includes=(), max_step=MAX_STEP, slots_q=None, saved=SAVED):
    bus_i = " ".join(f"code_i{bit}" for bit in range(CODE_BITS))
    bus_q = " ".join(f"code_q{bit}" for bit in range(CODE_BITS))
    lines = [f".include {path}" for path in includes]
    lines += [
        "",
        "* clocks I and Q through the port clock buffers",
        "vsupply     vdd         0           {vdd}",
        clock_source("clock_i", "source_i", 0.0, vdd),
        clock_source("clock_q", "source_q", PERIOD / 4, vdd),
        f"rclock_i    source_i    drive_i     {SOURCE_OHMS}",
        f"rclock_q    source_q    drive_q     {SOURCE_OHMS}",
        "xbuffer_i   drive_i     in_i        vdd 0 clock_buffer",
        "xbuffer_q   drive_q     in_q        vdd 0 clock_buffer",
        f"xother_i    in_i        vdd         0 delay_line_load m={OTHER_LANES}",
        f"xother_q    in_q        vdd         0 delay_line_load m={OTHER_LANES}",
        "",
        "* code buses, Q a quarter period after I as its clock"]
    lines += code_sources("code_i", slots, 0.0, vdd)
    lines += code_sources("code_q", slots_q or slots, PERIOD / 4, vdd)
    lines += [
        "",
        "* delay pair",
        f"xpair       in_i in_q ph0 ph1 ph2 ph3 {bus_i} {bus_q} vdd 0 delay_pair",
        "",
        "* four samplers, retimer clock input and 50 um of wire on each phase",
        f"vdata_p     data_p      0           {SAMPLER_INPUTS[0]}",
        f"vdata_n     data_n      0           {SAMPLER_INPUTS[1]}"]
    for phase in range(4):
        lines += [f"xsampler{phase}   data_p data_n ph{phase} q{phase} qb{phase} vdd 0 sampler",
                  f"cretimer{phase}   ph{phase}         0           {RETIMER_INPUT:g}",
                  f"cwire{phase}      ph{phase}         0           {PHASE_WIRE:g}"]
    lines += ["",
              ".save " + " ".join(saved),
              ".option klu noinit",
              f".tran {max_step:.3e} {stop_time(slots_q or slots, estimate):.9e}",
              ".control",
              "set filetype=binary",
              "run",
              "write delaypair.raw",
              "rusage traniter tranpoints rejected",
              ".endc"]
    return "\n".join(lines)


def startup_tolerance(max_step):
    steps = sorted(STARTUP_TOLERANCE)
    if not steps[0] <= max_step <= steps[-1]:
        raise ValueError(f"no start-up tolerance for a {max_step * 1e12:g} ps time step")
    return float(np.interp(max_step, steps, [STARTUP_TOLERANCE[step] for step in steps]))


def defines_pair(netlist):
    return defines(netlist, "delay_pair")


def missing_blocks(netlist):
    """Schematic files of the pair and its loads that the cell netlist lacks.
    The pair's own configuration lists the pair alone, so its loads come from
    their schematics."""
    includes = [] if defines_pair(netlist) else ["spice/delay_pair.sp"]
    return includes + [f"spice/{block}.sp" for block in LOADS if not defines(netlist, block)]


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def rising_edges(time, clock, phase, level):
    time = checked_time(time)
    clock = checked_series("line input", clock, time.size)
    phase = checked_series("phase output", phase, time.size)
    return crossing_times(time, clock, level, "rising"), crossing_times(time, phase, level, "rising")


def measured_index(inputs, source):
    """Index of the line input edge that follows a clock source crossing."""
    index = int(np.searchsorted(inputs, source))
    if index >= len(inputs) or inputs[index] > source + PERIOD / 2:
        raise SimulationError(f"no line input edge after {source * 1e9:.4f} ns")
    return index


def line_delays(time, clock, phase, level, slots, estimate, offset, max_step=MAX_STEP):
    """Delay from the line input to the phase output on each slot's measured
    edge, with the time that edge reached the output. The first measured edge
    is paired with the output edge nearest its estimate, because the line may
    swallow a pulse as it starts from its operating point. From there the
    line keeps every edge, so later edges pair by count."""
    inputs, outputs = rising_edges(time, clock, phase, level)
    first = measured_index(inputs, slots[0].edge + offset)
    near = np.flatnonzero(np.abs(outputs - inputs[first] - estimate.delay(slots[0].code)) < PERIOD / 2)
    if len(near) != 1 or near[0] < 1:
        raise SimulationError(f"code {slots[0].code}: {len(near)} phase edges near the first measured edge")
    shift = int(near[0]) - first
    settling = (outputs[near[0]] - inputs[first]) - (outputs[near[0] - 1] - inputs[first - 1])
    if abs(settling) > startup_tolerance(max_step):
        raise SimulationError(f"code {slots[0].code}: the line is still settling from its operating point "
                              f"({settling * 1e12:+.2f} ps in the last period)")
    delays, arrivals = [], []
    for slot in slots:
        index = measured_index(inputs, slot.edge + offset)
        if not 0 <= index + shift < len(outputs):
            raise SimulationError(f"code {slot.code}: the run ended before the phase edge")
        arrival = outputs[index + shift]
        delay = arrival - inputs[index]
        if abs(delay - estimate.delay(slot.code)) > PERIOD / 2:
            raise SimulationError(f"code {slot.code}: delay {delay * 1e12:.0f} ps is far from the "
                                  f"{estimate.delay(slot.code) * 1e12:.0f} ps expected")
        delays.append(delay)
        arrivals.append(arrival)
    return np.array(delays), np.array(arrivals)


def check_clearance(slots, arrivals, offset):
    """Every code change follows the previous measured edge's arrival at the output."""
    for before, slot, arrival in zip(slots, slots[1:], arrivals):
        early = arrival - (slot.change + offset)
        if early > LATE_LIMIT:
            raise SimulationError(f"code {slot.code}: the code changed {early * 1e12:.0f} ps before "
                                  f"the edge of code {before.code} left the line")


def line_figures(codes, delays):
    """Range in UI, largest step and count of steps that add no delay, over
    consecutive codes 0 to 511."""
    codes = np.asarray(codes)
    delays = checked_series("delays", delays, CODES)
    if codes.shape != (CODES,) or np.any(codes != np.arange(CODES)):
        raise ValueError(f"delays must cover codes 0 to {LAST_CODE} in order")
    steps = np.diff(delays)
    return {"range_ui": (delays[-1] - delays[0]) / UI,
            "step_max_ps": float(steps.max()) * 1e12,
            "nonmonotonic_steps": int(np.count_nonzero(steps <= 0))}


def pair_figures(codes, delays_i, delays_q):
    """The worse line for each row, and the I/Q skew at equal codes."""
    lines = {"i": line_figures(codes, delays_i), "q": line_figures(codes, delays_q)}
    skew = (np.asarray(delays_q) - np.asarray(delays_i)) * 1e12
    return {"range_ui": min(line["range_ui"] for line in lines.values()),
            "step_max_ps": max(line["step_max_ps"] for line in lines.values()),
            "nonmonotonic_steps": sum(line["nonmonotonic_steps"] for line in lines.values()),
            "iq_skew_max_ps": float(np.abs(skew).max()),
            "iq_skew_mean_ps": float(skew.mean()),
            "lines": lines}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def pilot_body(vdd, includes, turns, max_step=MAX_STEP):
    """Codes 0 and 511 held on the two lines, wide enough for the slowest line."""
    edge = START + PILOT_EDGE * PERIOD
    slots_i, slots_q = [Slot(0, None, edge)], [Slot(LAST_CODE, None, edge)]
    wide = Estimate(buffer=0.5 * PERIOD, low=PERIOD, high=2 * PERIOD)
    body = deck_body(slots_i, wide, vdd, includes, max_step, slots_q,
                     saved=SAVED + tuple(f"v({net})" for net in turns))
    return body, slots_i[0]


def next_edges(starts, ends):
    """For each start, the first end after it, or nan."""
    index = np.searchsorted(ends, starts, side="right")
    found = index < len(ends)
    result = np.full(len(starts), np.nan)
    result[found] = ends[index[found]]
    return result


def pilot_delay(time, level, source, turn, phase, edge, name):
    """Delay of a held code on the line input edge that follows a source
    crossing, through the turn, with the edge before it as a check."""
    inputs = crossing_times(time, source, level, "rising")
    index = measured_index(inputs, edge)
    if index < 1:
        raise SimulationError(f"pilot: no line input edge before that of {name}")
    starts = inputs[index - 1:index + 1]
    middles = next_edges(starts, crossing_times(time, turn, level, "rising"))
    ends = next_edges(middles, crossing_times(time, phase, level, "rising"))
    if np.any(np.isnan(ends)):
        raise SimulationError(f"pilot: the run ended before the phase edge of {name}")
    if np.any(middles - starts >= PERIOD) or np.any(ends - middles >= PERIOD):
        raise SimulationError(f"pilot: a segment of {name} takes a period or more")
    delays = ends - starts
    if abs(delays[1] - delays[0]) > PILOT_SETTLED:
        raise SimulationError(f"pilot: {name} has not settled ({(delays[1] - delays[0]) * 1e12:+.1f} ps "
                              "between its last two edges)")
    return delays[1], starts[1]


def pilot(corner, includes, max_step):
    turns = {line: pair_net(corner.netlist, net) for line, net in TURNS.items()}
    body, slot = pilot_body(corner.vdd, includes, turns.values(), max_step)
    folder, _ = run_deck(corner, "pilot", body, title="delay pair pilot, codes 0 and 511")
    plot = last_plot(folder / "delaypair.raw")
    time, level = checked_time(plot["time"]), corner.vdd / 2
    low, launch = pilot_delay(time, level, plot["v(in_i)"], plot[f"v({turns['i']})"], plot["v(ph0)"],
                              slot.edge, "code 0")
    high, _ = pilot_delay(time, level, plot["v(in_q)"], plot[f"v({turns['q']})"], plot["v(ph1)"],
                          slot.edge + PERIOD / 4, "code 511")
    if not 0 < low < min(high, PERIOD - CLEARANCE):
        raise SimulationError(f"pilot: code 0 takes {low * 1e12:.0f} ps and code 511 {high * 1e12:.0f} ps")
    return Estimate(buffer=launch - slot.edge, low=low, high=high)


def code_ranges(codes, decks):
    return [list(part) for part in np.array_split(np.asarray(codes), decks) if len(part)]


def run_range(corner, index, codes, estimate, includes, max_step):
    slots = schedule(codes, estimate)
    body = deck_body(slots, estimate, corner.vdd, includes, max_step)
    folder, log = run_deck(corner, f"codes{index}", body,
                           title=f"delay pair, codes {codes[0]} to {codes[-1]}")
    plot = last_plot(folder / "delaypair.raw")
    result = {"steps": step_statistics(log)}
    for line, clock, phase, offset in (("i", "v(in_i)", "v(ph0)", 0.0), ("q", "v(in_q)", "v(ph1)", PERIOD / 4)):
        delays, arrivals = line_delays(plot["time"], plot[clock], plot[phase], corner.vdd / 2,
                                       slots, estimate, offset, max_step)
        check_clearance(slots, arrivals, offset)
        result[line] = delays
    return result


def sweep(corner, estimate, includes, max_step, codes=range(CODES), decks=DECKS, jobs=1):
    codes = checked_codes(codes)
    parts = code_ranges(codes, decks)
    pool = ThreadPoolExecutor(max_workers=max(1, jobs))
    try:
        futures = [pool.submit(run_range, corner, index, part, estimate, includes, max_step)
                   for index, part in enumerate(parts)]
        results = [future.result() for future in futures]
    finally:
        # A failed deck stops the decks that have not started yet.
        pool.shutdown(wait=True, cancel_futures=True)
    delays = {line: np.concatenate([result[line] for result in results]) for line in ("i", "q")}
    return delays, [result["steps"] for result in results]


def step_statistics(text):
    """Accepted and rejected time points and Newton iterations from an ngspice rusage report."""
    names = {"points": "Transient timepoints", "rejected": "Rejected timepoints",
             "iterations": "Transient iterations"}
    figures = {}
    for key, name in names.items():
        match = re.search(rf"^{name}\s*=\s*(\d+)", text, re.M)
        if match is None:
            return None
        figures[key] = int(match[1])
    return figures


def carry_codes():
    """Codes either side of every binary carry, where a line whose large bits
    weigh less than the small ones together first loses delay."""
    return sorted({0, LAST_CODE} | {code for bit in range(1, CODE_BITS) for code in (2**bit - 1, 2**bit)})


def carry_steps(codes, delays):
    """Step at each carry 2^k - 1 -> 2^k, by line."""
    place = {code: index for index, code in enumerate(codes)}
    return {line: {2**bit: float(delays[line][place[2**bit]] - delays[line][place[2**bit - 1]])
                   for bit in range(1, CODE_BITS)} for line in ("i", "q")}


def write_table(path, codes, delays):
    lines = ["# written by python -m wadiq.delaypair",
             "# code  delay_i_ps  delay_q_ps"]
    lines += [f"{code:4d}  {i * 1e12:10.3f}  {q * 1e12:10.3f}"
              for code, i, q in zip(codes, delays["i"], delays["q"])]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="delay of both delay lines at every code")
    parser.add_argument("--decks", type=int, default=DECKS, help="decks the codes are split over")
    parser.add_argument("--jobs", type=int, default=1, help="decks run at once")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12,
                        help="largest time step of the transient")
    parser.add_argument("--carries", action="store_true",
                        help="only the codes either side of each binary carry, in one deck")
    parser.add_argument("--span", type=int, nargs=2, metavar=("FIRST", "LAST"),
                        help="only consecutive codes FIRST to LAST, in one deck, printing their steps")
    options = parser.parse_args(arguments)

    corner = corner_from_environment()
    includes = missing_blocks(corner.netlist)
    max_step = options.max_step_ps * 1e-12
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    estimate = pilot(corner, includes, max_step)
    print(f"pilot: buffer {estimate.buffer * 1e12:.1f} ps, code 0 {estimate.low * 1e12:.1f} ps, "
          f"code 511 {estimate.high * 1e12:.1f} ps")
    if options.span:
        codes = list(range(options.span[0], options.span[1] + 1))
        delays, _ = sweep(corner, estimate, includes, max_step, codes=codes, decks=1)
        write_table(corner.folder / "delays.txt", codes, delays)
        for line in ("i", "q"):
            steps = np.diff(delays[line]) * 1e12
            print(f"line {line.upper()} codes {codes[0]} to {codes[-1]}: steps {steps.min():.2f} to "
                  f"{steps.max():.2f} ps, median {np.median(steps):.2f} ps, {np.count_nonzero(steps <= 0)} without "
                  "added delay")
        skew = (delays["q"] - delays["i"]) * 1e12
        print(f"span_iq_skew_max_ps = {np.abs(skew).max():.4f}")
        return 0
    if options.carries:
        codes = carry_codes()
        delays, _ = sweep(corner, estimate, includes, max_step, codes=codes, decks=1)
        write_table(corner.folder / "delays.txt", codes, delays)
        for line, steps in carry_steps(codes, delays).items():
            print(f"line {line.upper()} carries: " + ", ".join(f"{code - 1}->{code} {step * 1e12:+.2f} ps"
                                                              for code, step in steps.items()))
        worst = min(step for steps in carry_steps(codes, delays).values() for step in steps.values())
        print(f"carry_step_min_ps = {worst * 1e12:.4f}")
        return 0
    delays, steps = sweep(corner, estimate, includes, max_step, decks=options.decks, jobs=options.jobs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    codes = list(range(CODES))
    figures = pair_figures(codes, delays["i"], delays["q"])
    write_table(corner.folder / "delays.txt", codes, delays)
    print(f"ngspice CPU time {cpu:.0f} s over {options.decks} decks and the pilot, "
          f"time step at most {options.max_step_ps:g} ps")
    for index, counts in enumerate(steps):
        if counts:
            print(f"deck {index}: {counts['points']} time points, {counts['rejected']} rejected, "
                  f"{counts['iterations']} iterations")
    for line in ("i", "q"):
        each = figures["lines"][line]
        print(f"line {line.upper()}: {each['range_ui']:.3f} UI, largest step {each['step_max_ps']:.2f} ps, "
              f"{each['nonmonotonic_steps']} steps without added delay")
    for name in ("range_ui", "step_max_ps", "nonmonotonic_steps", "iq_skew_max_ps", "iq_skew_mean_ps"):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"delaypair: {error}", file=sys.stderr)
        sys.exit(1)
