# =============================================================================
# clockpath.py  trained clock path of one lane on transistors
# =============================================================================

import argparse
import json
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from wadiq.characterise import characterised_table
from wadiq.errors import checked_series, checked_time, crossing_times
from wadiq.lane import EDGE, GRID, PERIOD, SOURCE_OHMS, START, UI, phase_sources
from wadiq.raw import RawError, last_plot
from wadiq.spice import SimulationError, bus, code_sources, corner_from_environment, run_deck
from wadiq.train import TrainingError, train

ROOT = Path(__file__).resolve().parent.parent
TYPICAL_TABLE = ROOT / "model" / "tables" / "tt_1p20V_25C.json"

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------

# The Q phases leave the bench this much late on every lane, so that I/Q
# calibration has a real error to take out.
Q_SKEW           = 25e-12
LANES            = 16
REFERENCE_LANE   = 7

# Each code set is measured over a window of whole periods. The next set's
# codes switch 3.5 UI after a window ends, once the last ph3 edge of the
# window is out. Each code line carries about 1 pF through its 1 kohm
# driver, and on the extracted pair at fast the ph0 edges after a switch
# came 17, 26, 20, 4.1 and 0.9 ps early, so the next window opens five
# periods after the last one ends. The logic waits longer than that.
# The clock lanes' references sink about 2 mV with an 8 ns time constant
# once the clock runs (amplifier kickback into the DAC's capacitor), so a
# window at 7 to 10 ns reads the duty error about 1.3 ps and the I/Q error
# 0.5 ps below their settled values at typical.
WARM_UP          = START + 4 * PERIOD
MEASURED_PERIODS = 2
SETTLE_PERIODS   = 5
SWITCH_LAG       = 3.5 * UI
TAIL             = 4 * UI

# The lane's tolerances. Against reltol 1e-3, trtol 7 and a 5 ps step they read
# the I/Q error within 0.6 ps and the duty error 1.8 ps low at typical, for
# 60 % of the CPU time.
SIMULATOR_OPTIONS = "klu reltol=2e-3 trtol=14"
MAX_STEP          = 20e-12

# The switched loads of the delay lines that are off leave floating nodes,
# on which the usual operating point spends about 48 s at typical failing
# gmin and source stepping before its pseudo-transient succeeds. Going
# straight to the pseudo-transient takes about 14 s.
OPERATING_POINT = "optran 0 0 0 1n 100n 0"

HIGHER_LEVELS = ["spice/lane_rx.sp", "spice/clock_rx.sp", "benches/channel.sp"]
PHASES = ("ph0", "ph1", "ph2", "ph3")

# Edges of one phase may stray this share of a period from one period apart
# before the wave counts as garbled, and this far before the window counts
# as not settled.
PERIOD_TOLERANCE = 0.1
STEADY_LIMIT     = 3e-12


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class Codes:
    name: str
    ref_code: int
    i_code: int
    q_code: int
    clock_ref_i: int
    clock_ref_q: int
    edge_sel: int

    def text(self):
        return (f"ref {self.ref_code}, I {self.i_code}, Q {self.q_code}, clock refs "
                f"{self.clock_ref_i}/{self.clock_ref_q}, edge_sel {self.edge_sel}")

    def static(self):
        """The codes that stay fixed within one deck. The clock lanes' and
        the data lane's references take tens of ns to settle after a change.
        A deck keeps the data lane's reference of its first code set, since
        it only sets the samplers' input."""
        return (self.clock_ref_i, self.clock_ref_q)

    def switched(self):
        return (self.i_code, self.q_code, self.edge_sel)


# -----------------------------------------------------------------------------
# Edge measurements
# -----------------------------------------------------------------------------

def rising_edges(time, wave, level):
    time = checked_time(time)
    wave = checked_series("wave", wave, time.size)
    return crossing_times(time, wave, level, "rising")


def periodic_edges(edges, start, stop, name, least, period=PERIOD):
    """Edges in [start, stop), checked to follow one another a period apart."""
    edges = np.asarray(edges, dtype=float)
    chosen = edges[(edges >= start) & (edges < stop)]
    if chosen.size < least:
        raise MeasurementError(f"{name}: {chosen.size} rising edges from {start * 1e9:.3f} to "
                               f"{stop * 1e9:.3f} ns, at least {least} needed")
    gaps = np.diff(chosen)
    if np.any(np.abs(gaps - period) > PERIOD_TOLERANCE * period):
        worst_gap = gaps[np.argmax(np.abs(gaps - period))]
        raise MeasurementError(f"{name}: rising edges {worst_gap * 1e12:.1f} ps apart, not one period")
    return chosen


def nearest_edges(reference, edges, spacing, period=PERIOD):
    """For each reference edge, the edge nearest to spacing later. Each must
    lie within half a period of that instant."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size == 0 or edges.size == 0:
        raise MeasurementError("no edge to pair")
    expected = reference + spacing
    chosen = edges[np.argmin(np.abs(edges[None, :] - expected[:, None]), axis=1)]
    missed = np.abs(chosen - expected) >= period / 2
    if missed.any():
        first = int(np.flatnonzero(missed)[0])
        raise MeasurementError(f"no edge within half a period of {expected[first] * 1e9:.3f} ns")
    return chosen


def phase_errors(edges):
    """I/Q and duty errors of the four phases, keyed by pair, one value for
    each ph0 edge: ph(k) is due k UI after ph0."""
    missing = [phase for phase in PHASES if phase not in edges]
    if missing:
        raise MeasurementError(f"no edges of {', '.join(missing)}")
    ph0 = np.asarray(edges["ph0"], dtype=float)
    times = {phase: nearest_edges(ph0, edges[phase], index * UI) for index, phase in enumerate(PHASES)}
    iq = {"ph1-ph0": times["ph1"] - times["ph0"] - UI,
          "ph3-ph2": times["ph3"] - times["ph2"] - UI}
    duty = {"ph2-ph0": times["ph2"] - times["ph0"] - 2 * UI,
            "ph3-ph1": times["ph3"] - times["ph1"] - 2 * UI}
    return iq, duty


def worst(errors_by_name):
    """Name and signed value of the error of largest magnitude."""
    if not errors_by_name:
        raise MeasurementError("no errors to compare")
    best = None
    for name, errors in errors_by_name.items():
        errors = np.asarray(errors, dtype=float)
        if errors.size == 0 or not np.all(np.isfinite(errors)):
            raise MeasurementError(f"{name}: no finite error")
        value = errors[np.argmax(np.abs(errors))]
        if best is None or abs(value) > abs(best[1]):
            best = (name, float(value))
    return best


def wrapped(value, span=UI):
    """value moved by whole spans into [-span/2, span/2)."""
    return (value + span / 2) % span - span / 2


def circular_mean(values, span):
    """Mean of values taken modulo span, in [0, span), so that values on
    both sides of a span boundary average correctly."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite value to average")
    angle = np.angle(np.mean(np.exp(2j * np.pi * values / span)))
    return float(angle / (2 * np.pi) * span % span)


def after_data(phase, data):
    """Mean time from the latest data crossing to each phase edge, modulo one UI."""
    phase = np.asarray(phase, dtype=float)
    data = np.asarray(data, dtype=float)
    delays = []
    for edge in phase:
        before = data[data <= edge]
        if before.size == 0:
            raise MeasurementError(f"no data crossing before {edge * 1e9:.3f} ns")
        delays.append(edge - before[-1])
    return circular_mean(delays, UI)


def frozen_shift(own_phase, frozen_phase):
    """Shift of ph0 with the frozen codes against this corner's own codes,
    from their phases within a period: within one period, and modulo one UI."""
    shift = wrapped(frozen_phase - own_phase, PERIOD)
    return shift, wrapped(shift, UI)


def whole_drift(fraction, model):
    """A drift known modulo one UI, with the whole UIs of a coarser estimate,
    which must come within a quarter UI of the result."""
    drift = fraction + np.round((model - fraction) / UI) * UI
    if abs(drift - model) > UI / 4:
        raise MeasurementError(f"drift {fraction * 1e12:+.1f} ps modulo one UI and the estimate "
                               f"{model * 1e12:+.1f} ps differ by more than a quarter UI")
    return float(drift)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def late_phase_sources(vdd, lag, phases=(1, 3, 5, 7)):
    """Bench phases through 50 ohm, lag seconds after the port's own."""
    lines = []
    width = PERIOD / 2 - EDGE
    for phase in phases:
        delay = START + phase * GRID + lag
        lines.append(f"vlate{phase} late{phase}_source 0 pulse(0 {vdd} {delay:.9e} {EDGE:.3e} "
                     f"{EDGE:.3e} {width:.9e} {PERIOD:.9e})")
        lines.append(f"rlate{phase} late{phase}_source late{phase} {SOURCE_OHMS}")
    return lines


def switched_code_sources(prefix, codes, switches, width, vdd):
    """Code bits through 1 kohm that take codes[k] from switches[k - 1] on."""
    if len(switches) != len(codes) - 1:
        raise ValueError("one switch time is needed between each two codes")
    lines = []
    for bit in range(width):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in codes]
        if len(set(levels)) == 1:
            source = f"{levels[0]}"
        else:
            points = [f"0 {levels[0]}"]
            for when, before, after in zip(switches, levels[:-1], levels[1:]):
                points += [f"{when:.9e} {before}", f"{when + EDGE:.9e} {after}"]
            source = "pwl(" + " ".join(points) + ")"
        lines.append(f"v{prefix}{bit} {prefix}{bit}_source 0 {source}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
    return lines


def transmit_lane(name, pattern, phases, supply):
    """tx_mux with a fixed four-bit pattern, tx_driver and the near pad."""
    data = " ".join(supply if bit else "0" for bit in pattern)
    return [f"xtx_mux_{name} {data} {' '.join(phases)} mux_{name} {supply} 0 tx_mux",
            f"xtx_drv_{name} mux_{name} {name}_tx {supply} 0 tx_driver",
            f"xtx_esd_{name} {name}_tx {supply} 0 pad_esd"]


def quiet_channel(name):
    lines = [f"xchannel_{name} quiet_{name}1_tx {name}_tx quiet_{name}3_tx "
             f"quiet_{name}1_rx {name}_rx quiet_{name}3_rx channel3"]
    for side in ("1_tx", "3_tx", "1_rx", "3_rx"):
        lines.append(f"xquiet_{name}{side} quiet_{name}{side} 0 rx_term")
    return lines


def windows(count):
    """(start, stop) of each code set's measuring window and the times at
    which the codes switch between them."""
    length = (MEASURED_PERIODS + SETTLE_PERIODS) * PERIOD
    spans = [(WARM_UP + index * length, WARM_UP + index * length + MEASURED_PERIODS * PERIOD)
             for index in range(count)]
    switches = [stop + SWITCH_LAG for _, stop in spans[:-1]]
    return spans, switches


def clock_path_body(vdd, code_sets, q_skew=Q_SKEW, raw="clockpath.raw"):
    static = {codes.static() for codes in code_sets}
    if len(static) != 1:
        raise ValueError("the clock references must be equal within one deck")
    first = code_sets[0]
    spans, switches = windows(len(code_sets))
    stop = spans[-1][1] + TAIL

    lines = [f".include {path}" for path in HIGHER_LEVELS]
    lines += ["", "* supplies",
              f"vtx       vdd_tx       0 {vdd}",
              f"vrx_clock vdd_rx_clock 0 {vdd}",
              f"vrx_data  vdd_rx_data  0 {vdd}",
              "", "* bench phases, the Q lane's late"]
    lines += [line for line in phase_sources(vdd) if "clk320" not in line]
    lines += late_phase_sources(vdd, q_skew)

    lines += ["", "* transmit clock lanes, I = 1100 and Q = 0110 on the odd phases"]
    lines += transmit_lane("clock_i", (1, 1, 0, 0), ["phase1", "phase3", "phase5", "phase7"], "vdd_tx")
    lines += transmit_lane("clock_q", (0, 1, 1, 0), ["late1", "late3", "late5", "late7"], "vdd_tx")
    lines += ["", "* transmit data lane, 1100 on the even phases, for the samplers' input"]
    lines += transmit_lane("data", (1, 1, 0, 0), ["phase0", "phase2", "phase4", "phase6"], "vdd_tx")

    lines += ["", "* channels with quiet neighbours held by 50 ohm"]
    for name in ("clock_i", "clock_q", "data"):
        lines += quiet_channel(name)

    lines += ["", "* codes"]
    lines += code_sources("clock_ref_i", first.clock_ref_i, 6, vdd)
    lines += code_sources("clock_ref_q", first.clock_ref_q, 6, vdd)
    lines += code_sources("ref", first.ref_code, 6, vdd)
    lines += switched_code_sources("code_i", [codes.i_code for codes in code_sets], switches, 9, vdd)
    lines += switched_code_sources("code_q", [codes.q_code for codes in code_sets], switches, 9, vdd)
    lines += switched_code_sources("edge_sel", [codes.edge_sel for codes in code_sets], switches, 1, vdd)

    lines += ["", "* clock lanes, delay pair, samplers and retimer",
              f"xclock_rx clock_i_rx clock_q_rx {bus('clock_ref_i', 6)} {bus('clock_ref_q', 6)} "
              "ck_i ck_q rxclk320 vdd_rx_clock 0 clock_rx",
              f"xlane_rx data_rx ck_i ck_q rxclk320 edge_sel0 {bus('ref', 6)} {bus('code_i', 9)} "
              f"{bus('code_q', 9)} {bus('byte', 8)} vdd_rx_data 0 lane_rx"]

    saved = [f"v(xlane_rx.{phase})" for phase in PHASES]
    saved += ["v(ck_i)", "v(ck_q)", "v(xlane_rx.outp)", "v(xlane_rx.outn)"]
    lines += ["", ".save " + " ".join(saved),
              f".option {SIMULATOR_OPTIONS}",
              f".tran {MAX_STEP:.3e} {stop:.9e}",
              ".control",
              "set filetype=binary",
              OPERATING_POINT,
              "run",
              f"write {raw}",
              ".endc"]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass
class PathResult:
    codes: Codes
    edges: dict
    iq: dict
    duty: dict
    ph0_phase: float            # ph0 within one period of the bench phases
    ph0_after_data: float       # ph0 after the data crossing at rx_amp, modulo one UI
    deck: str


def measure_window(plot, vdd, start, stop):
    """Edges, errors and ph0's position in one measuring window."""
    if "time" not in plot:
        raise MeasurementError("no time axis in the raw file")
    time = checked_time(plot["time"])
    if time[-1] < stop + 3 * UI:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the window's last edges")
    edges = {}
    for index, phase in enumerate(PHASES):
        name = f"v(xlane_rx.{phase})"
        if name not in plot:
            raise MeasurementError(f"{name} is not in the raw file")
        # ph1 to ph3 from the window's first ph0 edge to 3.5 UI past its end, the partners of its ph0 edges
        found = rising_edges(time, plot[name], vdd / 2)
        if index:
            edges[phase] = periodic_edges(found, edges["ph0"][0], stop + SWITCH_LAG, phase, MEASURED_PERIODS)
        else:
            edges[phase] = periodic_edges(found, start, stop, phase, MEASURED_PERIODS)
            settled(found, edges[phase][0])
        steady(edges[phase], phase)
    for name in ("v(xlane_rx.outp)", "v(xlane_rx.outn)"):
        if name not in plot:
            raise MeasurementError(f"{name} is not in the raw file")
    difference = checked_series("rx_amp output", plot["v(xlane_rx.outp)"] - plot["v(xlane_rx.outn)"], time.size)
    data = crossing_times(time, difference, 0.0, "both")
    iq, duty = phase_errors(edges)
    return edges, iq, duty, circular_mean(edges["ph0"] - START, PERIOD), after_data(edges["ph0"], data)


def steady(edges, name, limit=STEADY_LIMIT):
    """Check that the edges of a window keep one period within limit."""
    gaps = np.diff(np.asarray(edges, dtype=float))
    if gaps.size and np.max(np.abs(gaps - PERIOD)) > limit:
        worst_gap = gaps[np.argmax(np.abs(gaps - PERIOD))]
        raise MeasurementError(f"{name}: edges {(worst_gap - PERIOD) * 1e12:+.1f} ps off one period within the "
                               "window, which has not settled")


def settled(edges, first):
    """Check that a clean edge came one period before first, so the window
    does not open on the clock path's first edges."""
    earlier = np.asarray(edges, dtype=float)
    earlier = earlier[earlier < first]
    if earlier.size == 0 or abs(first - earlier[-1] - PERIOD) > PERIOD_TOLERANCE * PERIOD:
        raise MeasurementError(f"ph0 at {first * 1e9:.3f} ns has no edge one period before it, so the window "
                               "opens before the clock path has settled")


def deck_groups(code_sets):
    """Code sets grouped into decks by the codes that must stay fixed in a
    deck, each distinct set once, in order of first use."""
    groups = {}
    for codes in code_sets:
        group = groups.setdefault(codes.static(), [])
        if all(codes.switched() != other.switched() for other in group):
            group.append(codes)
    return list(groups.values())


def run_paths(corner, code_sets, q_skew=Q_SKEW, prefix="clockpath"):
    """Every code set on transistors, keyed by name. Sets with equal codes
    share one run."""
    results = {}
    for number, group in enumerate(deck_groups(code_sets)):
        name = f"{prefix}{number}"
        body = clock_path_body(corner.vdd, group, q_skew, raw=f"{name}.raw")
        before = cpu_seconds()
        folder, _ = run_deck(corner, name, body, title="WADIQ clock path, " + "; ".join(c.name for c in group))
        print(f"# run {name}: {len(group)} code sets, {cpu_seconds() - before:.1f} CPU s")
        try:
            plot = last_plot(folder / f"{name}.raw")
        except (RawError, OSError) as error:
            raise SimulationError(f"{name}: {error}") from error
        spans, _ = windows(len(group))
        for codes, (start, stop) in zip(group, spans):
            results[codes.switched() + codes.static()] = PathResult(
                codes, *measure_window(plot, corner.vdd, start, stop), name)
    return {codes.name: results[codes.switched() + codes.static()] for codes in code_sets}


# -----------------------------------------------------------------------------
# Characterisation and training
# -----------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def typical_table_problem(path=TYPICAL_TABLE):
    """Why the committed typical table can't stand for typical training, or None."""
    if not path.is_file():
        return f"the typical table {path} does not exist yet"
    try:
        from wadiq.characterise import source_hashes
        recorded = json.loads(path.read_text()).get("sources_sha256")
        current = source_hashes()
    except (ImportError, json.JSONDecodeError, SimulationError, OSError) as error:
        return f"the committed typical table can't be checked ({error})"
    if recorded != current:
        changed = sorted(name for name in set(recorded or {}) | set(current)
                         if (recorded or {}).get(name) != current.get(name))
        return f"the committed typical table is stale ({', '.join(changed[:4])} changed)"
    return None


def same_table(first, second):
    """True when two tables hold the same figures, whatever made them."""
    def figures(path):
        data = json.loads(Path(path).read_text())
        data.pop("generator", None)
        return data
    return figures(first) == figures(second)


def trained_codes(table_path, folder, name, q_skew=Q_SKEW, ref_offset=0):
    """The reference lane's codes and the clock references that the logic
    trains on the model. A ref_offset moves the reference lane's reference
    by that many codes after reference search, so that the lane calibrates
    I and Q on a threshold away from the trained one (review DR-2)."""
    options = {}
    if ref_offset:
        offsets = [0] * LANES
        offsets[REFERENCE_LANE] = ref_offset
        options["ref_offset_codes"] = offsets
    try:
        result = train(table_path, folder, q_skew_s=[q_skew] * LANES, **options)
    except TrainingError as error:
        raise SimulationError(f"training on {Path(table_path).name}: {error}") from error
    lane = result.lanes[REFERENCE_LANE]
    if lane["failed_step"] is not None:
        raise SimulationError(f"training on {Path(table_path).name}: lane {REFERENCE_LANE} failed at "
                              f"{lane['failed_step']}")
    return Codes(name, lane["ref_code"], lane["i_code"], lane["q_code"], result.clock_ref_i,
                 result.clock_ref_q, lane["edge_sel"]), result.cpu_seconds


# -----------------------------------------------------------------------------
# Model cross-checks
# -----------------------------------------------------------------------------

def model_errors(table_path, codes, q_skew=Q_SKEW):
    """I/Q and duty errors that the model predicts for a code set, in the
    order ph1-ph0, ph3-ph2, ph2-ph0, ph3-ph1."""
    from model import clock, parameters
    table = parameters.load(table_path)
    phases, _ = clock.sampling_phases(table, codes.i_code, codes.q_code, codes.clock_ref_i,
                                      codes.clock_ref_q, q_skew)
    return {"ph1-ph0": phases[1] - phases[0] - UI, "ph3-ph2": phases[3] - phases[2] - UI,
            "ph2-ph0": phases[2] - phases[0] - 2 * UI, "ph3-ph1": phases[3] - phases[1] - 2 * UI}


def calculated_codes(table_path, q_skew=Q_SKEW):
    """Codes of the model's own centring at this table, for comparison."""
    from model import centring, parameters, rx
    from model.channel import lane_responses
    table = parameters.load(table_path)
    result = centring.centre(table, rx.sampler_input(table, lane_responses(table)), q_skew=q_skew)
    return Codes("calculated from the table", result.ref_code, result.i_code, result.q_code,
                 result.clock_ref_i, result.clock_ref_q, result.edge_sel)


def model_drift(table_path, typical_path, codes, q_skew=Q_SKEW):
    """ph0's distance from its data crossing at the sampler with the given
    codes at this corner's table, less the same at the typical table."""
    from model import centring, parameters, rx
    from model.channel import lane_responses
    positions = []
    for path in (table_path, typical_path):
        table = parameters.load(path)
        front = rx.sampler_input(table, lane_responses(table))
        threshold = float(rx.reference(table, codes.ref_code))
        instants = centring.instants(table, front, codes.i_code, codes.q_code, codes.clock_ref_i,
                                     codes.clock_ref_q, q_skew)
        positions.append(float(np.ravel(instants)[0]) - centring.crossing_s(front, threshold))
    return positions[0] - positions[1]


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def picoseconds(values):
    return " ".join(f"{value * 1e12:+.2f}" for value in np.atleast_1d(values))


def report_path(codes, result, predicted=None):
    print(f"# {codes.name}: {codes.text()} (run {result.deck})")
    for pairs in (result.iq, result.duty):
        for pair, errors in pairs.items():
            model = "" if predicted is None else f", model {predicted[pair] * 1e12:+.2f}"
            print(f"#   {pair} less its due spacing: {picoseconds(errors)} ps{model}")
    print(f"#   ph0 at {result.ph0_phase * 1e12:.1f} ps in the bench period, "
          f"{result.ph0_after_data * 1e12:.1f} ps after the data crossing at rx_amp's output, modulo one UI")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m wadiq.clockpath")
    parser.add_argument("--table", type=Path,
                        help="this corner's parameter table, in place of characterising the blocks")
    parser.add_argument("--typical-table", type=Path, default=TYPICAL_TABLE,
                        help="the typical table to train the frozen codes on, in place of the committed one")
    parser.add_argument("--reference-check", action="store_true",
                        help="also train with lane 7's reference held one code either side of its trained one")
    options = parser.parse_args(arguments)

    corner = corner_from_environment()
    ledger = {}
    start = cpu_seconds()
    print(f"# clock path at {corner.name}: transistors of the schematic; codes trained by the logic on the "
          f"model; the Q bench phases {Q_SKEW * 1e12:.0f} ps late on every lane")

    # blocks at this corner
    if options.table:
        table = options.table
        print(f"# parameter table given: {table}")
    else:
        table = characterised_table(corner, f"signoff sim signoff/wadiq.toml clockpath --corner {corner.name}",
                                    corner.folder / "characterise" / "table.json")
        ledger["characterisation"] = cpu_seconds() - start

    # training at this corner and at typical
    own, ledger["training"] = trained_codes(table, corner.folder / "train", "trained at this corner")
    code_sets = [own]
    typical_path = options.typical_table
    problem = typical_table_problem(typical_path)
    typical = None
    if problem is None:
        if same_table(table, typical_path):
            typical = replace(own, name="trained at typical")
            print("# this corner's table holds the same figures as the typical one, so its training stands for both")
        else:
            typical, ledger["typical training"] = trained_codes(typical_path, corner.folder / "train_typical",
                                                                "trained at typical")
        code_sets.append(typical)
    else:
        print(f"# {problem}, so frozen_drift_ps is not measured")

    if options.reference_check:
        for step in (-1, 1):
            codes, ledger[f"training, reference {step:+d}"] = trained_codes(
                table, corner.folder / f"train_reference{step:+d}", f"trained with reference {step:+d} code",
                ref_offset=step)
            code_sets.append(codes)

    # transistors
    before = cpu_seconds()
    results = run_paths(corner, code_sets)
    ledger["transistor runs"] = cpu_seconds() - before

    # cross-checks on the model
    calculated = calculated_codes(table)
    print(f"# {calculated.name}: {calculated.text()}")
    reported = {}
    for codes in code_sets:
        if codes.switched() + codes.static() in reported:
            print(f"# {codes.name}: the codes {reported[codes.switched() + codes.static()]} had")
            continue
        reported[codes.switched() + codes.static()] = codes.name
        report_path(codes, results[codes.name], model_errors(table, codes))

    mine = results[own.name]
    iq_pair, iq = worst(mine.iq)
    duty_pair, duty = worst(mine.duty)
    print(f"# worst I/Q error {iq * 1e12:+.2f} ps ({iq_pair}), worst duty error {duty * 1e12:+.2f} ps "
          f"({duty_pair}), both at the samplers' clock pins over {MEASURED_PERIODS} periods")
    checks = {}
    if options.reference_check:
        for step, codes in zip(("minus", "plus"), code_sets[-2:]):
            pair, value = worst(results[codes.name].iq)
            checks[step] = value
            print(f"# reference check, {codes.name}: worst I/Q error {value * 1e12:+.2f} ps ({pair})")

    for name, seconds in ledger.items():
        print(f"# CPU time, {name}: {seconds:.1f} s")
    print(f"# CPU time, whole bench: {cpu_seconds() - start:.1f} s")

    print(f"iq_error_ps = {abs(iq) * 1e12:.2f}")
    print(f"duty_error_ps = {abs(duty) * 1e12:.2f}")
    for step, value in checks.items():
        print(f"iq_error_reference_{step}_ps = {abs(value) * 1e12:.2f}")
    if typical is not None:
        shift, fraction = frozen_shift(mine.ph0_phase, results[typical.name].ph0_phase)
        estimate = model_drift(table, typical_path, typical)
        drift = whole_drift(fraction, estimate)
        print(f"# ph0 with the typical codes less ph0 with this corner's own: {shift * 1e12:+.2f} ps within the "
              f"period, {fraction * 1e12:+.2f} ps modulo one UI (transistors); the model's clock-to-data drift "
              f"of the typical codes from the typical table to this one is {estimate * 1e12:+.2f} ps")
        print("# frozen_drift_ps: how far ph0 with the codes trained at typical sits from where this corner's "
              "training puts it, relative to the data, positive late; the fraction of a UI from transistors, "
              "the whole UIs from the model")
        print(f"frozen_drift_ps = {drift * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, ValueError, OSError) as error:
        print(f"clockpath: {error}", file=sys.stderr)
        sys.exit(1)
