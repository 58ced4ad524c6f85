# =============================================================================
# retimer_sweep.py  rx_retimer hand-off margins over the ph0 delay
# =============================================================================

import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wadiq.errors import crossing_times
from wadiq.prbs import prbs7
from wadiq.pwl import pwl_source
from wadiq.raw import last_plot

UI = 390.625e-12
PERIOD = 4 * UI
EDGE = 40e-12
STEP = 100e-12
DIVIDER_DELAY = 270e-12
GUARD = 200e-12
SEED = 11

# sampler decisions: differential input of the slowest one, line step from
# the reference that sets the fastest one
SMALL_INPUT = 1e-3
LARGE_LINE = 0.2
REFERENCE = 0.25
INPUT_EDGE = 80e-12
FIRST_CLOCK = 1e-9
# Large decisions set the latch. Each small one then either flips q or should
# keep it, after a large or a small decision, because a 1 mV decision that
# should keep q can flip it late. The last two give the fastest edges.
DECISIONS = (("large", -1),
             ("small", 1), ("small", -1), ("small", -1),
             ("large", -1), ("small", -1),
             ("large", 1), ("small", -1), ("small", 1), ("small", 1),
             ("large", 1), ("small", 1),
             ("large", -1), ("large", 1), ("large", -1))

# edge_sel is high while rxclk320 rises this far after ph0, modulo 1562.5 ps
SELECT_LOW = 550e-12
SELECT_HIGH = 1330e-12


class SweepError(RuntimeError):
    pass


def edge_select(offset):
    """edge_sel for an rxclk320 rising edge that comes offset seconds after
    a rising edge of ph0, both taken at the retimer's pins."""
    offset = offset % PERIOD
    return 1 if SELECT_LOW <= offset < SELECT_HIGH else 0


# -----------------------------------------------------------------------------
# Sampler decisions
# -----------------------------------------------------------------------------

@dataclass
class SamplerTiming:
    slow_rise: float                # clock to q, slowest q edge at SMALL_INPUT
    slow_fall: float
    fast_rise: float                # clock to q, fastest decision at full swing
    fast_fall: float
    edge: float                     # slowest q edge, as a 0-100 % ramp
    small_input: float              # least input seen before a small decision
    small_wrong: int = 0            # small decisions that left q against their input
    small_count: int = 0

    def delay(self, rising, slow):
        if rising:
            return self.slow_rise if slow else self.fast_rise
        return self.slow_fall if slow else self.fast_fall

    def figures(self):
        return {"sampler_slow_rise_ps": self.slow_rise * 1e12,
                "sampler_slow_fall_ps": self.slow_fall * 1e12,
                "sampler_fast_rise_ps": self.fast_rise * 1e12,
                "sampler_fast_fall_ps": self.fast_fall * 1e12,
                "sampler_edge_ps": self.edge * 1e12,
                "sampler_small_input_mv": self.small_input * 1e3,
                "sampler_small_wrong": self.small_wrong,
                "sampler_small_decisions": self.small_count}


SAMPLER_PROBES = ["clk", "q", "inp", "inn"]


def input_patterns(decisions=DECISIONS):
    """Unit patterns of the small and the large decisions, each set while the
    sampler's clock is low before its decision."""
    small_times, small_values = [0.0], [0.0]
    large_times, large_values = [0.0], [0.0]
    for index, (size, sign) in enumerate(decisions):
        small = float(sign) if size == "small" else 0.0
        large = float(sign) if size == "large" else 0.0
        if index == 0:
            small_values[0], large_values[0] = small, large
            continue
        switch = FIRST_CLOCK + (index - 0.4) * PERIOD
        for times, values, level in ((small_times, small_values, small),
                                     (large_times, large_values, large)):
            if level != values[-1]:
                times += [switch - INPUT_EDGE / 2, switch + INPUT_EDGE / 2]
                values += [values[-1], level]
    return (np.array(small_times), np.array(small_values),
            np.array(large_times), np.array(large_values))


def sampler_deck(vdd, header, netlist, raw_name, decisions=DECISIONS):
    """One sampler fed through 670 ohm. Two rx_amp instances give the input
    common mode (line at the reference) and the full-swing difference (line
    0.2 V above it) at the corner."""
    small_times, small_values, large_times, large_values = input_patterns(decisions)
    stop = FIRST_CLOCK + (len(decisions) - 0.3) * PERIOD
    middle = "(v(middle_p)+v(middle_n))/2"
    difference = f"0.5*(v(small)*{SMALL_INPUT} + v(large)*(v(high_p)-v(high_n)))"
    lines = ["sampler decisions at 1 mV and at full swing",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f"vdd vdd 0 {vdd}",
             f"vref ref_source 0 {REFERENCE}",
             "rref ref_source vref 50",
             f"vmiddle middle_source 0 {REFERENCE}",
             "rmiddle middle_source middle_line 25",
             "xmiddle middle_line vref middle_p middle_n vdd 0 rx_amp",
             f"vhigh high_source 0 {REFERENCE + LARGE_LINE}",
             "rhigh high_source high_line 25",
             "xhigh high_line vref high_p high_n vdd 0 rx_amp",
             pwl_source("vsmall", "small", "0", small_times, small_values),
             pwl_source("vlarge", "large", "0", large_times, large_values),
             f"binp inp_source 0 v = {middle} + {difference}",
             f"binn inn_source 0 v = {middle} - {difference}",
             "rinp inp_source inp 670 $ rx_amp load",
             "rinn inn_source inn 670",
             "cwinp inp 0 20f $ rx_amp output wire",
             "cwinn inn 0 20f",
             f"vclock clock_source 0 pulse(0 {vdd} {FIRST_CLOCK - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
             f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
             "rclock clock_source clk 50",
             "xsampler inp inn clk q qb vdd 0 sampler",
             "cq q 0 5f $ rx_retimer input and wire",
             "cqb qb 0 5f",
             ".control",
             "set filetype=binary",
             f"tran 5p {stop:.6e}",
             f"write {raw_name} " + " ".join(f"v({probe})" for probe in SAMPLER_PROBES),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Decision:
    size: str
    sign: int
    before: float                   # input difference just before the clock
    level: int                      # q after the decision, 1 or 0
    rising: bool = None             # q edge, None where q kept its level
    delay: float = np.nan           # clock to q at mid-rail
    edge: float = np.nan            # q 20-80 %


def decision_times(plot, vdd, decisions=DECISIONS):
    """Each decision after the first, which only sets the latch from its
    unknown start. A large decision must leave q at its sign. A small one
    may leave q either way, but q may cross mid-rail at most once."""
    for probe in SAMPLER_PROBES:
        if f"v({probe})" not in plot:
            raise SweepError(f"v({probe}) missing from the sampler raw file")
    time = plot["time"]
    q = plot["v(q)"]
    difference = plot["v(inp)"] - plot["v(inn)"]
    clocks = crossings(time, plot["v(clk)"], vdd / 2, True)
    if len(clocks) != len(decisions):
        raise SweepError(f"the sampler clock rose {len(clocks)} times, not {len(decisions)}")
    level = int(np.interp(clocks[1] - EDGE, time, q) > vdd / 2)
    if decisions[0][0] == "large" and level != (decisions[0][1] > 0):
        raise SweepError("the first sampler decision left q at the wrong level")
    results = []
    for index in range(1, len(decisions)):
        size, sign = decisions[index]
        begin = clocks[index]
        end = clocks[index + 1] if index + 1 < len(clocks) else time[-1]

        def inside(fraction, direction):
            edges = crossings(time, q, fraction * vdd, direction)
            return edges[(edges > begin) & (edges < end)]

        middle = inside(0.5, None)
        decision = Decision(size, sign, np.interp(begin - EDGE, time, difference), level)
        if len(middle) > 1:
            raise SweepError(f"sampler decision {index} made q cross mid-rail {len(middle)} times")
        if len(middle) == 1:
            decision.rising = not level
            decision.level = 1 - level
            decision.delay = middle[0] - begin
            low = inside(0.2, decision.rising)
            high = inside(0.8, decision.rising)
            if len(low) != 1 or len(high) != 1:
                raise SweepError(f"sampler decision {index}: q edge not complete before the next clock")
            decision.edge = high[0] - low[0] if decision.rising else low[0] - high[0]
        if size == "large" and decision.level != (sign > 0):
            raise SweepError(f"sampler decision {index} at full swing left q at the wrong level")
        level = decision.level
        results.append(decision)
    return results


def sampler_timing(results):
    """Slowest q edge of the small decisions, right or wrong, and fastest q
    edge of the large ones, for each direction."""
    def pick(size, rising, worst):
        delays = [d.delay for d in results if d.size == size and d.rising is rising]
        if not delays:
            raise SweepError(f"no {size} decision moved q {'up' if rising else 'down'}")
        return worst(delays)

    for decision in results:
        if np.sign(decision.before) != decision.sign:
            raise SweepError(f"a {decision.size} decision saw an input of the wrong sign")
        if decision.size == "small" and abs(abs(decision.before) / SMALL_INPUT - 1) > 0.1:
            raise SweepError("a small decision saw an input more than 10 % off 1 mV")
    small = [d for d in results if d.size == "small"]
    return SamplerTiming(slow_rise=pick("small", True, max), slow_fall=pick("small", False, max),
                         fast_rise=pick("large", True, min), fast_fall=pick("large", False, min),
                         edge=max(d.edge for d in results if d.rising is not None) / 0.6,
                         small_input=min(abs(d.before) for d in small),
                         small_wrong=sum(1 for d in small if d.level != (d.sign > 0)),
                         small_count=len(small))


def measure_sampler(folder, header, netlist, vdd):
    plot = run_ngspice(folder, "sampler", sampler_deck(vdd, header, netlist, "sampler.raw"))
    return sampler_timing(decision_times(plot, vdd))


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

@dataclass
class Stimulus:
    state: int                      # start state of the divider flop
    select: str                     # "0", "1" or "rule"
    vdd: float
    cycles: list = field(default_factory=list)   # (ph0 rise, delay, edge_sel)
    bits: np.ndarray = None
    stop: float = 0.0


def capture_estimate(state, index):
    """Expected rising edge of rxclk320 number index."""
    first = 2 * PERIOD if state == 0 else PERIOD
    return first + 2 * index * PERIOD + DIVIDER_DELAY


def opening_offset(select):
    """Delay from the ph0 edge of a cycle to its pair-latch opening."""
    return PERIOD / 2 if select == 0 else 0.0


def swept_delays(select, step=STEP):
    """Delays over one rxclk320 period. A fixed edge_sel leaves out the
    delays whose planned offset lies more than GUARD inside the other
    edge_sel's range, because the figures never use those captures. GUARD
    covers the divider's delay against its estimate at every corner."""
    delays = np.arange(0.0, 2 * PERIOD - 1e-15, step)
    if select == "rule":
        return list(delays)
    keep = [any(edge_select(DIVIDER_DELAY - delay + shift) == int(select)
                for shift in (-GUARD, 0.0, GUARD)) for delay in delays]
    return list(delays[keep])


def plan(state, select, vdd, step=STEP, delays=None):
    """Give every ph0 cycle its delay so that the two pair-latch openings
    around each rxclk320 capture see the same delay, then step the delay
    over one rxclk320 period."""
    stimulus = Stimulus(state, select, vdd)
    if delays is None:
        delays = list(np.arange(0.0, 2 * PERIOD - 1e-15, step))
    regime = 0
    capture = 2 if state == 0 else 3
    count = 0
    cycle = 1
    while regime < len(delays):
        delay = delays[regime]
        rise = cycle * PERIOD + delay
        if select == "rule":
            chosen = edge_select(capture_estimate(state, capture) - rise)
        else:
            chosen = int(select)
        stimulus.cycles.append((rise, delay, chosen))
        count += 1
        if rise + opening_offset(chosen) > capture_estimate(state, capture):
            capture += 1
            # A first opening already past its capture leaves that capture
            # between two delays, so the regime moves on to the next one.
            if count > 1:
                regime += 1
                count = 0
        cycle += 1
    for _ in range(2):
        last_rise, delay, chosen = stimulus.cycles[-1]
        stimulus.cycles.append((last_rise + PERIOD, delay, chosen))
    stimulus.bits = prbs7(4 * len(stimulus.cycles), seed=0x5A)
    stimulus.stop = stimulus.cycles[-1][0] + PERIOD / 2
    return stimulus


def edge_points(edges, initial, vdd, edge=EDGE):
    """PWL corners of a logic wave from its 50 % crossing times."""
    times = [0.0]
    values = [initial * vdd]
    level = initial
    for time, new in edges:
        if new == level:
            continue
        times += [time - edge / 2, time + edge / 2]
        values += [level * vdd, new * vdd]
        level = new
    return np.array(times), np.array(values)


def sources(stimulus, timing):
    """Bench sources: undelayed clock, the four phases, sampler outputs and
    edge_sel, each behind its own resistor. Each sampler output moves after
    its phase by the sampler's own slowest or fastest decision, drawn with a
    fixed seed."""
    vdd = stimulus.vdd
    cards = [f"vck ck_source 0 pulse(0 {vdd} {PERIOD - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
             f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
             "rck ck_source ck 50"]

    in_phase = []
    quadrature = []
    for rise, _, _ in stimulus.cycles:
        in_phase += [(rise, 1), (rise + PERIOD / 2, 0)]
        quadrature += [(rise + UI, 1), (rise + UI + PERIOD / 2, 0)]
    waves = {"ph0": (in_phase, 0, False), "ph2": (in_phase, 1, True),
             "ph1": (quadrature, 0, False), "ph3": (quadrature, 1, True)}
    for name, (edges, initial, inverted) in waves.items():
        if inverted:
            edges = [(time, 1 - level) for time, level in edges]
        times, values = edge_points(edges, initial, vdd)
        cards.append(pwl_source(f"v{name}", f"{name}_source", "0", times, values))
        cards.append(f"r{name} {name}_source {name} 50")

    generator = np.random.default_rng(SEED)
    for k in range(4):
        edges = []
        level = 0
        for index, (rise, _, _) in enumerate(stimulus.cycles):
            slow = bool(generator.integers(2))
            new = int(stimulus.bits[4 * index + k])
            edges.append((rise + k * UI + timing.delay(new > level, slow), new))
            level = new
        times, values = edge_points(edges, 0, vdd, timing.edge)
        cards.append(pwl_source(f"vq{k}", f"q{k}_source", "0", times, values))
        cards.append(f"rq{k} q{k}_source q{k} 50")

    # edge_sel moves half a UI before ph0, where neither pair-latch pulse is open
    select_edges = []
    for index, (rise, _, chosen) in enumerate(stimulus.cycles):
        select_edges.append((rise - UI / 2, chosen))
    times, values = edge_points(select_edges, stimulus.cycles[0][2], vdd)
    cards.append(pwl_source("vsel", "edge_sel_source", "0", times, values))
    cards.append("rsel edge_sel_source edge_sel 10k")
    return cards


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# At slow process and -40 C the divider's off stacks leak too little for an
# operating point, KLU or not, so 1 pS ties every node to ground.
SHUNT = ".option rshunt=1e12"

PROBES = (["ck", "rxclk320", "ph0", "q0", "q1", "q2", "q3"]
          + [f"byte{k}" for k in range(8)]
          + [f"xdut.clock{k}" for k in range(4)]
          + [f"xdut.catch{k}_bar" for k in range(3)]
          + [f"xdut.group{k}" for k in range(4)]
          + [f"xdut.held{k}" for k in range(4)]
          + [f"xdut.pair{k}" for k in range(8)]
          + ["xdut.pair_clock", "xdut.rxclock"])


def deck(stimulus, timing, header, netlist, raw_name):
    vdd = stimulus.vdd
    state_level = vdd if stimulus.state else 0.0
    lines = [f"rx_retimer sweep, divider state {stimulus.state}, edge_sel {stimulus.select}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             SHUNT,
             f"vdd vdd 0 {vdd}",
             "xdivider ck rxclk320 vdd 0 clock_divider",
             "cother rxclk320 0 50f $ rxclk320 pins of 15 more lanes (3 fF) and the logic",
             f"vretimer retimer_supply 0 {vdd}",
             "xdut q0 q1 q2 q3 ph0 ph1 ph2 ph3 rxclk320 edge_sel",
             "+ byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 retimer_supply 0 rx_retimer"]
    lines += [f"cbyte{k} byte{k} 0 5f $ logic input and wire" for k in range(8)]
    lines += sources(stimulus, timing)
    lines.append(f".ic v(xdivider.state)={state_level} v(xdivider.latch)={vdd - state_level} "
                 f"v(xdivider.pre)={vdd}")
    lines += [".control",
              "set filetype=binary",
              f"tran 50p {stimulus.stop:.6e}",
              f"write {raw_name} " + " ".join(f"v({probe})" for probe in PROBES) + " i(vretimer)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / f"{name}.log").write_text(result.stdout)
    failed = [line for line in result.stdout.splitlines()
              if "error" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed or not raw.exists():
        raise SweepError(f"ngspice failed on {path}: {(failed or ['no raw file'])[0]}")
    return last_plot(raw)


def simulate(stimulus, timing, folder, header, netlist, name):
    return run_ngspice(folder, name, deck(stimulus, timing, header, netlist, f"{name}.raw"))


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def crossings(time, wave, level, rising=None):
    """Times where wave crosses level, linearly interpolated; rising True or
    False keeps one direction only."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise SweepError("wave and time differ in length or are empty")
    direction = {True: "rising", False: "falling", None: "both"}[rising]
    return crossing_times(time, wave, level, direction)


def margins(captures, changes):
    """Setup and hold of each capture edge: time since the last data change
    and time to the next one. NaN where no change lies on that side."""
    changes = np.sort(np.asarray(changes, dtype=float))
    setup = np.full(len(captures), np.nan)
    hold = np.full(len(captures), np.nan)
    for index, capture in enumerate(captures):
        position = np.searchsorted(changes, capture)
        if position > 0:
            setup[index] = capture - changes[position - 1]
        if position < len(changes):
            hold[index] = changes[position] - capture
    return setup, hold


def expected_latency(select):
    """Groups between the ph0 cycle that opens the pair latch before a capture
    and the first group of the byte it holds. The current group is caught on
    ph2 one cycle after it is sampled and the held group one cycle before
    that, and edge_sel high copies them on the next ph0."""
    return 3 if select else 2


@dataclass
class Capture:
    time: float
    delay: float
    select: int
    offset: float
    setup: dict
    hold: dict
    byte_ok: bool
    latency: float                  # from the sampling of the byte's first bit


def handoffs():
    """Each register that takes data from another clock: its data nets, its
    clock net and whether it captures on the clock's rising edge."""
    return {
        "sampler": ([("q0", "xdut.clock3"), ("q1", "xdut.clock0"),
                     ("q2", "xdut.clock1"), ("q3", "xdut.clock2")], True),
        "catch": ([(f"xdut.catch{k}_bar", "xdut.clock2") for k in range(3)], True),
        "pair": ([(f"xdut.held{k}", "xdut.pair_clock") for k in range(4)]
                 + [(f"xdut.group{k}", "xdut.pair_clock") for k in range(4)], False),
        "output": ([(f"xdut.pair{k}", "xdut.rxclock") for k in range(8)], True),
    }


def analyse(plot, stimulus):
    """One Capture for each rxclk320 edge whose pair-latch openings on both
    sides come from ph0 cycles of one delay."""
    for probe in PROBES:
        if f"v({probe})" not in plot:
            raise SweepError(f"v({probe}) missing from the raw file")
    time = plot["time"]
    half = stimulus.vdd / 2
    wave = lambda net: plot[f"v({net})"]

    rises = np.array([rise for rise, _, _ in stimulus.cycles])
    delays = np.array([delay for _, delay, _ in stimulus.cycles])
    selects = np.array([chosen for _, _, chosen in stimulus.cycles])
    ph0 = crossings(time, wave("ph0"), half, True)
    port = crossings(time, wave("rxclk320"), half, True)
    local = crossings(time, wave("xdut.rxclock"), half, True)
    openings = crossings(time, wave("xdut.pair_clock"), half, True)
    if len(port) < 3 or len(openings) < 3:
        raise SweepError("rxclk320 or the pair-latch clock never toggles")

    def cycle_of(moment):
        return int(np.searchsorted(rises, moment + 1e-12)) - 1

    results = {}
    for kind, (pairs, rising) in handoffs().items():
        per_edge = []
        for data, clock in pairs:
            edges = crossings(time, wave(clock), half, rising)
            changes = crossings(time, wave(data), half)
            per_edge.append((edges, *margins(edges, changes)))
        results[kind] = per_edge

    captures = []
    stream = stimulus.bits
    for capture in local[:-1]:
        before = openings[openings < capture]
        after = openings[openings > capture]
        if len(before) == 0 or len(after) == 0:
            continue
        first, second = cycle_of(before[-1] - 1e-12), cycle_of(after[0] - 1e-12)
        if first < 0 or delays[first] != delays[second] or selects[first] != selects[second]:
            continue
        # pipeline still filling
        if first < 4:
            continue
        delay, chosen = delays[first], selects[first]
        pin = port[np.argmin(np.abs(port - capture))]
        edge = ph0[ph0 <= pin]
        if len(edge) == 0:
            continue
        offset = (pin - edge[-1]) % PERIOD
        window = (before[-1], after[0] + 0.3 * PERIOD)
        setup, hold = {}, {}
        for kind, per_edge in results.items():
            low_setup, low_hold = np.inf, np.inf
            for edges, setups, holds in per_edge:
                if kind == "output":
                    chosen_edges = np.abs(edges - capture) < 1e-12
                else:
                    chosen_edges = (edges > window[0]) & (edges < window[1])
                if np.any(chosen_edges):
                    low_setup = min(low_setup, np.nanmin(np.append(setups[chosen_edges], np.inf)))
                    low_hold = min(low_hold, np.nanmin(np.append(holds[chosen_edges], np.inf)))
            setup[kind], hold[kind] = low_setup, low_hold
        sample = capture + PERIOD
        position = np.searchsorted(time, sample)
        if position >= len(time):
            continue
        byte = np.array([int(wave(f"byte{k}")[position] > half) for k in range(8)])
        start = 4 * (first - expected_latency(chosen))
        good = start >= 0 and np.array_equal(byte, stream[start:start + 8])
        latency = capture - rises[start // 4] if start >= 0 else np.nan
        captures.append(Capture(capture, delay, chosen, offset, setup, hold, good, latency))
    return captures


def supply_power(plot, vdd, start, stop):
    """Mean power drawn from the retimer's own supply between two times."""
    if "i(vretimer)" not in plot:
        raise SweepError("i(vretimer) missing from the raw file")
    time = plot["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SweepError("no supply samples in the measuring window")
    current = plot["i(vretimer)"][inside]
    energy = np.trapezoid(current, time[inside])
    return -energy / (time[inside][-1] - time[inside][0]) * vdd


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def summary(runs):
    """Figures over the runs: for each edge_sel the least setup and hold over
    the delays where the rule picks it, then the same over both."""
    figures = {}
    picked = {0: [], 1: []}
    checked = errors = 0
    for captures in runs:
        for capture in captures:
            if edge_select(capture.offset) != capture.select:
                continue
            picked[capture.select].append(capture)
            checked += 1
            errors += 0 if capture.byte_ok else 1
    for select, captures in picked.items():
        if not captures:
            raise SweepError(f"the rule never picks edge_sel {select}")
        figures[f"edge{select}_setup_min_ps"] = min(min(c.setup.values()) for c in captures) * 1e12
        figures[f"edge{select}_hold_min_ps"] = min(min(c.hold.values()) for c in captures) * 1e12
        figures[f"edge{select}_output_setup_min_ps"] = min(c.setup["output"] for c in captures) * 1e12
        figures[f"edge{select}_output_hold_min_ps"] = min(c.hold["output"] for c in captures) * 1e12
    figures["retimer_setup_min_ps"] = min(figures["edge0_setup_min_ps"], figures["edge1_setup_min_ps"])
    figures["retimer_hold_min_ps"] = min(figures["edge0_hold_min_ps"], figures["edge1_hold_min_ps"])
    figures["bytes_checked"] = checked
    figures["byte_errors"] = errors
    return figures


def table(captures, path):
    kinds = list(handoffs())
    header = ["delay_ps", "edge_sel", "rule", "offset_ps", "byte_ok", "latency_ps"]
    header += [f"{kind}_{side}_ps" for kind in kinds for side in ("setup", "hold")]
    rows = [",".join(header)]
    for c in captures:
        values = [f"{c.delay * 1e12:.0f}", str(c.select), str(edge_select(c.offset)),
                  f"{c.offset * 1e12:.1f}", str(int(c.byte_ok)), f"{c.latency * 1e12:.1f}"]
        values += [f"{getattr(c, side)[kind] * 1e12:.1f}" for kind in kinds for side in ("setup", "hold")]
        rows.append(",".join(values))
    path.write_text("\n".join(rows) + "\n")


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SweepError("not run by signoff: " + ", ".join(missing) + " unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    timing = measure_sampler(folder, header, netlist, vdd)

    # The second start state only has to show correct bytes, so it steps
    # four times as far with the rule's edge_sel.
    runs = []
    powers = []
    for state, select, step in ((0, "0", STEP), (0, "1", STEP), (1, "rule", 4 * STEP)):
        name = f"state{state}_select{select}"
        stimulus = plan(state, select, vdd, step, swept_delays(select, step))
        plot = simulate(stimulus, timing, folder, header, netlist, name)
        captures = analyse(plot, stimulus)
        if len(captures) < PERIOD / step:
            raise SweepError(f"{name}: only {len(captures)} clean captures")
        table(captures, folder / f"{name}.csv")
        runs.append(captures)
        powers.append(supply_power(plot, vdd, captures[0].time, captures[-1].time))
        errors = sum(1 for c in captures if edge_select(c.offset) == c.select and not c.byte_ok)
        print(f"state{state}_select{select}_byte_errors = {errors}")

    figures = summary(runs)
    figures.update(timing.figures())
    figures["retimer_power_mw"] = np.mean(powers) * 1e3
    figures["sweep_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"retimer_sweep: {error}", file=sys.stderr)
        sys.exit(1)
