# =============================================================================
# characterise.py  block parameters of the model from transistor runs
# =============================================================================

import hashlib
import json
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from wadiq.errors import checked_series, checked_time, crossing_times
from wadiq.pwl import bit_points, pwl_source
from wadiq.raw import last_plot
from wadiq.retimer_sweep import SELECT_HIGH, SELECT_LOW
from wadiq.spice import (SimulationError, bus, code_sources, corner_from_environment, pair_net,
                         printed_values, run_deck)

# -----------------------------------------------------------------------------
# Timing of the benches
# -----------------------------------------------------------------------------

UI = 390.625e-12
PERIOD = 4 * UI
BYTE_PERIOD = 8 * UI
BENCH_EDGE = 40e-12         # bench phases and clocks, 0 to 100 %
PAD_EDGE = 80e-12           # line source at a receive pad, 0 to 100 %
CODE_EDGE = 30e-12
SOURCE_OHMS = 50
STEP = 10e-12               # largest time step, as in the lane
BYTE_LAUNCH = 200e-12

DAC_CODES = 64
DELAY_BITS = 9
CLOCK_REF = 24              # reset code of the clock lanes' references
MID_CODE = 256
DUTY_CODES = (20, 28)
FULL_CODE = 511
RETIMER_MARGIN = 200e-12    # the retimer bench's least setup and hold
LOAD_SHIFT = 0.25           # second load of the driver, V at the far end of 50 ohm
TEN_MV = 10e-3

SUPPLY_ENDS = (1.14, 1.26)
TEMPERATURE_ENDS = (-40.0, 125.0)

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["tx_retimer", "tx_mux", "tx_driver", "pad_esd", "rx_term", "ref_dac", "rx_amp", "sampler",
          "rx_retimer", "clock_converter", "clock_buffer", "clock_divider", "delay_line",
          "delay_line_load", "phase_buffer"]
HIGHER_LEVELS = ["spice/lane_tx.sp", "spice/lane_rx.sp", "spice/clock_rx.sp", "benches/channel.sp"]
# The delay pair is simulated as drawn: its extracted netlist comes from the
# layout script, the extraction and the finger merge.
LAYOUT = ["spice/delay_pair.sp", "layout/delay_pair.py", "layout/extract.toml", "wadiq/fingers.py",
          "wadiq/wires.py"]

# The decks are written by this module from the files below, and their figures
# are read back with the same modules, so these are what a table depends on.
SOURCES = sorted([f"spice/{leaf}.sp" for leaf in LEAVES] + HIGHER_LEVELS + LAYOUT +
                 ["benches/model.toml", "wadiq/characterise.py", "wadiq/spice.py", "wadiq/raw.py",
                  "wadiq/errors.py", "wadiq/pwl.py", "wadiq/retimer_sweep.py"])


def fail(block, figure, detail):
    raise SimulationError(f"{block}: {figure}: {detail}")


# -----------------------------------------------------------------------------
# Edges and delays
# -----------------------------------------------------------------------------

def crossings(time, wave, level, direction):
    """Interpolated crossings of level, after checking both arrays."""
    time = checked_time(time)
    wave = checked_series("wave", wave, time.size)
    return crossing_times(time, wave, level, direction)


def paired_delays(launches, arrivals, block, figure):
    """Delay from the k-th launch edge to the k-th arrival edge. Both chains
    start from rest, so edges keep their order and none is lost."""
    launches = np.asarray(launches, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size == 0:
        fail(block, figure, "no edge arrived")
    if arrivals.size > launches.size:
        fail(block, figure, f"{arrivals.size} edges arrived for {launches.size} launched")
    delays = arrivals - launches[:arrivals.size]
    if np.any(delays <= 0):
        fail(block, figure, "an edge arrived before it was launched")
    return delays


def hop_arrivals(launches, chain, bound, block, figure):
    """Time of each launch edge at every node of a chain (a row a launch),
    each node's edge taken as its first after the node before. Every hop
    takes less than bound, so an edge that a node swallowed shows as a hop
    longer than bound and leaves NaN from that node on, where pairing by
    count would shift every later edge by one period."""
    chain = [np.asarray(edges, dtype=float) for edges in chain]
    if not chain or any(edges.size == 0 for edges in chain):
        fail(block, figure, "no edge arrived")
    launches = np.asarray(launches, dtype=float)
    arrivals = np.full((launches.size, len(chain)), np.nan)
    for row, launch in enumerate(launches):
        time = launch
        for column, edges in enumerate(chain):
            later = edges[edges > time]
            if later.size == 0 or later[0] - time > bound:
                break
            time = arrivals[row, column] = later[0]
    return arrivals


def latest_before(grid_start, grid_step, times):
    """Time from the latest point of a regular grid at or before each time."""
    times = np.asarray(times, dtype=float)
    index = np.floor((times - grid_start) / grid_step)
    return times - (grid_start + index * grid_step)


def edge_durations(time, wave, low, high):
    """20 to 80 % durations of the rising and of the falling edges."""
    if not high > low:
        raise ValueError("high level must lie above the low level")
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    result = []
    for direction, start, stop in (("rising", lower, upper), ("falling", upper, lower)):
        starts = crossings(time, wave, start, direction)
        stops = crossings(time, wave, stop, direction)
        durations = []
        for end in stops:
            before = starts[starts < end]
            if before.size:
                durations.append(end - before[-1])
        result.append(np.array(durations))
    return result


def high_times(rises, falls):
    """Each high time, from a rising crossing to the next falling one."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def toggles(time, wave, vdd, ups, downs):
    """True when wave rises through 90 % of vdd at least ups times and falls
    through 10 % at least downs times."""
    time = checked_time(time)
    wave = checked_series("wave", wave, time.size)
    rising = crossings(time, wave, 0.9 * vdd, "rising")
    falling = crossings(time, wave, 0.1 * vdd, "falling")
    return bool(rising.size >= ups and falling.size >= downs)


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def code_bits(codes, width=DELAY_BITS):
    codes = np.asarray(codes, dtype=np.int64)
    return ((codes[:, None] >> np.arange(width)) & 1).astype(float)


def fit_bit_weights(lines, codes, delays, width=DELAY_BITS):
    """Least-squares base of each line and one weight per code bit, shared by
    the lines, for delay = base[line] + sum of the weights of the set bits."""
    lines = np.asarray(lines)
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if not (lines.size == codes.size == delays.size) or delays.size == 0:
        raise ValueError("lines, codes and delays must be equally long and not empty")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delays hold NaN or infinite values")
    if np.any(codes < 0) or np.any(codes >= 1 << width):
        raise ValueError(f"codes must lie in 0 to {(1 << width) - 1}")
    names = sorted(set(lines.tolist()))
    matrix = np.hstack([(lines[:, None] == np.array(names)[None, :]).astype(float), code_bits(codes, width)])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the codes do not set every bit apart from the bases")
    solution = np.linalg.lstsq(matrix, delays, rcond=None)[0]
    bases = dict(zip(names, solution[:len(names)]))
    weights = solution[len(names):]
    return bases, weights, delays - matrix @ solution


def fit_drift(vdds, temps, delays):
    """Relative change of a delay per volt and per kelvin, against the first
    point, from a plane through every point."""
    vdds = np.asarray(vdds, dtype=float)
    temps = np.asarray(temps, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if not (vdds.size == temps.size == delays.size) or delays.size < 3:
        raise ValueError("drift needs at least three points of supply, temperature and delay")
    if not np.all(np.isfinite(np.concatenate([vdds, temps, delays]))) or np.any(delays <= 0):
        raise ValueError("drift points must be finite with positive delays")
    matrix = np.column_stack([np.ones_like(vdds), vdds - vdds[0], temps - temps[0]])
    if np.linalg.matrix_rank(matrix) < 3:
        raise ValueError("drift points must move the supply and the temperature apart")
    base, per_volt, per_kelvin = np.linalg.lstsq(matrix, delays, rcond=None)[0]
    return per_volt / base, per_kelvin / base


def fit_poles(frequency, response, span=2.0):
    """DC gain and two real poles of a response, fitted where its magnitude
    is within a factor span of the DC gain: gain / H - 1 = a s + b s^2.
    The band stops at half the gain because rx_amp's feed-forward zero
    flattens the response far above the data's spectrum."""
    frequency = np.real(np.asarray(frequency)).astype(float)
    response = np.asarray(response, dtype=complex)
    if frequency.size != response.size or frequency.size < 4:
        raise ValueError("a pole fit needs at least four points of frequency and response")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise ValueError("response holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    gain = response[0]
    if abs(gain.imag) > 0.01 * abs(gain.real):
        raise ValueError("the lowest frequency is not low enough to give the DC gain")
    gain = gain.real
    used = np.abs(response) >= abs(gain) / span
    if np.count_nonzero(used) < 4:
        raise ValueError("too few points within the fitted span")
    omega = 2 * np.pi * frequency[used]
    error = gain / response[used] - 1
    weight = 1 / np.abs(gain / response[used])
    matrix = np.vstack([np.column_stack([np.zeros_like(omega), -omega ** 2]),
                        np.column_stack([omega, np.zeros_like(omega)])]) * np.concatenate([weight, weight])[:, None]
    target = np.concatenate([error.real, error.imag]) * np.concatenate([weight, weight])
    first, second = np.linalg.lstsq(matrix, target, rcond=None)[0]
    if first <= 0:
        raise ValueError("no pole in the left half-plane")
    if second <= 1e-6 * first ** 2:
        return gain, (1 / first / (2 * np.pi), np.inf)
    discriminant = first ** 2 - 4 * second
    if discriminant < 0:
        raise ValueError("the poles are a complex pair")
    roots = sorted([(first - np.sqrt(discriminant)) / (2 * second), (first + np.sqrt(discriminant)) / (2 * second)])
    return gain, (roots[0] / (2 * np.pi), roots[1] / (2 * np.pi))


def integrated_noise(frequency, density, highest):
    """RMS of a noise density (V/sqrt(Hz)) from its first frequency to highest."""
    frequency = np.real(np.asarray(frequency)).astype(float)
    density = np.real(np.asarray(density)).astype(float)
    if frequency.size != density.size or frequency.size < 2:
        raise ValueError("noise needs at least two points of frequency and density")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density must be finite and not negative")
    if not frequency[0] < highest <= frequency[-1]:
        raise ValueError("the band edge lies outside the noise run")
    inside = frequency < highest
    band = np.append(frequency[inside], highest)
    power = np.append(density[inside] ** 2, np.interp(highest, frequency, density ** 2))
    return float(np.sqrt(np.trapezoid(power, band)))


def fit_regeneration(offsets, took_new, times, tau=None, window=16e-12):
    """Sampling instant of a sampler, and its regeneration time constant
    unless given, from decisions on data edges at several offsets from its
    clock edge.

    An edge that crosses before the sampling instant is taken with its new
    value. Near the instant the sampled voltage grows with the distance from
    it, so the decision time is A - tau ln|offset - instant|, with its own A
    on each side because the edge's slope differs before and after.
    """
    offsets = np.asarray(offsets, dtype=float)
    took_new = np.asarray(took_new, dtype=bool)
    times = np.asarray(times, dtype=float)
    if not (offsets.size == took_new.size == times.size):
        raise ValueError("offsets, decisions and times must be equally long")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(times)):
        raise ValueError("offsets and times must be finite")
    if tau is not None and not tau > 0:
        raise ValueError("a given time constant must be positive")
    if not took_new.any() or took_new.all():
        raise ValueError("the offsets do not bracket the sampling instant")
    latest_new = offsets[took_new].max()
    earliest_old = offsets[~took_new].min()
    if latest_new >= earliest_old:
        raise ValueError("decisions do not change once with the offset")

    least = 1 if tau is not None else 2
    best = None
    for instant in np.linspace(latest_new, earliest_old, 401)[1:-1]:
        distance = np.abs(offsets - instant)
        near = distance <= window
        if np.count_nonzero(near & took_new) < least or np.count_nonzero(near & ~took_new) < least:
            continue
        columns = [took_new[near].astype(float), (~took_new[near]).astype(float)]
        target = times[near].copy()
        if tau is None:
            columns.append(-np.log(distance[near]))
        else:
            target += tau * np.log(distance[near])
        matrix = np.column_stack(columns)
        solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
        cost = float(np.sum((target - matrix @ solution) ** 2))
        if best is None or cost < best[0]:
            best = (cost, instant, solution[2] if tau is None else tau)
    if best is None:
        raise ValueError(f"fewer than {least} decisions on each side within the fit window")
    if best[2] <= 0:
        raise ValueError("decision time does not grow towards the sampling instant")
    return best[1], best[2]


def running_range(codes, toggled):
    """Lowest and highest code that toggles, when each is bracketed by a
    tested code that does not or by the end of the code range."""
    pairs = sorted(zip(np.asarray(codes, dtype=int).tolist(), [bool(value) for value in toggled]))
    codes = [code for code, _ in pairs]
    if len(set(codes)) != len(codes):
        raise ValueError("a code is tested twice")
    running = [code for code, value in pairs if value]
    if not running:
        raise ValueError("no tested code toggles")
    low, high = min(running), max(running)
    stopped = [code for code, value in pairs if not value]
    if any(low < code < high for code in stopped):
        raise ValueError("a code between two running codes does not toggle")
    if low > 0 and (low - 1) not in stopped:
        raise ValueError(f"code {low - 1} below the lowest running code was not tested")
    if high < DAC_CODES - 1 and (high + 1) not in stopped:
        raise ValueError(f"code {high + 1} above the highest running code was not tested")
    return low, high


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def source_hashes(root=ROOT):
    hashes = {}
    for name in SOURCES:
        path = Path(root) / name
        if not path.is_file():
            raise SimulationError(f"{name} is missing")
        hashes[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def as_json(value):
    if isinstance(value, dict):
        return {key: as_json(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [as_json(item) for item in value]
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        value = float(value)
        if not np.isfinite(value):
            raise SimulationError(f"table: a figure is {value}")
        return float(f"{value:.6g}")
    return value


def write_table(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(as_json(table), indent=2) + "\n")
    return path


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def clock_source(name, node, vdd, delay, period=PERIOD, edge=BENCH_EDGE, low=0.0, start_high=False):
    """A square wave through the bench's source impedance, first edge rising
    (or falling) at delay."""
    first, second = (vdd, low) if start_high else (low, vdd)
    return [f"v{name} {name}_source 0 pulse({first:.6g} {second:.6g} {delay:.6e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.6e} {period:.6e})",
            f"r{name} {name}_source {node} {SOURCE_OHMS}"]


def stepped_code(prefix, width, steps, vdd, lag=0.0):
    """Code bits through 50 ohm that take each (time, code) of steps in turn."""
    lines = []
    for bit in range(width):
        points = [(0.0, vdd if (steps[0][1] >> bit) & 1 else 0.0)]
        for when, code in steps[1:]:
            level = vdd if (code >> bit) & 1 else 0.0
            if level != points[-1][1]:
                points += [(when + lag, points[-1][1]), (when + lag + CODE_EDGE, level)]
        text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
        lines += [f"v{prefix}{bit} {prefix}{bit}_source 0 pwl({text})",
                  f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} {SOURCE_OHMS}"]
    return lines


def transient(stop, saved, raw, options="", step=STEP):
    return [".save " + " ".join(saved),
            ".option klu" + options,
            f".tran {step:.0e} {stop:.6e}",
            ".control",
            "set filetype=binary",
            "run",
            f"write {raw}",
            ".endc"]


# Every switched load that is off leaves a node between an off switch and a
# MOS capacitor, and its transistor's noise node makes the first Newton step
# singular. 10 Gohm to ground at every node, and gmin stepping from the
# start, cut the operating point from about 1000 to 220 iterations. The
# shunts leak 0.1 nA at most. Source stepping alone takes 130 iterations
# but failed once at slow.
FLOATING = " rshunt=1e10 noopiter"


def run(corner, name, body, title, ledger):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder, text = run_deck(corner, name, body, title=title)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    ledger[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return folder, text


def printed(text, names, block):
    values = printed_values(text)
    missing = [name for name in names if name not in values]
    if missing:
        fail(block, missing[0], f"not printed ({len(missing)} figures missing)")
    return values


# -----------------------------------------------------------------------------
# Levels: driver, channel and reference DAC
# -----------------------------------------------------------------------------

def levels_body(vdd):
    lines = [".include benches/channel.sp", "",
             "* supply and driver input",
             "vsupply vdd 0 {vdd}",
             "vin     in  0 {vdd}", "",
             "* driver into the channel and the far termination",
             "xdriver in pad_tx vdd 0 tx_driver",
             "xesd_tx pad_tx vdd 0 pad_esd",
             "xchannel quiet1_tx pad_tx quiet3_tx quiet1_rx pad_rx quiet3_rx channel3",
             "xquiet1_tx quiet1_tx 0 rx_term", "xquiet3_tx quiet3_tx 0 rx_term",
             "xquiet1_rx quiet1_rx 0 rx_term", "xquiet3_rx quiet3_rx 0 rx_term",
             "xesd_rx pad_rx vdd 0 pad_esd",
             "xterm pad_rx 0 rx_term", "",
             "* driver into 50 ohm, whose far end moves for the second load",
             "xdriver50 in pad50 vdd 0 tx_driver",
             "xesd50 pad50 vdd 0 pad_esd",
             "rload pad50 load 50",
             "vload load 0 0", "",
             "* reference DAC, one code after the other"]
    # Ideal code drivers decode one swept voltage, so a single DC sweep
    # steps the DAC through its codes from one solution to the next.
    for bit in range(6):
        lines.append(f"bcode{bit} code{bit} 0 v = {vdd:g} * (floor(v(select) / {1 << bit}) "
                     f"- 2 * floor(v(select) / {2 << bit}))")
    lines += ["vselect select 0 0",
              f"xdac {bus('code', 6)} vref vdd 0 ref_dac", "",
              ".control", "op",
              "let pad_high = v(pad_rx)",
              "let drive_high = v(pad50)",
              "print pad_high drive_high",
              f"alter vload dc = {LOAD_SHIFT}", "op",
              "let drive_high_shifted = v(pad50)",
              "print drive_high_shifted",
              "alter vin dc = 0", "op",
              "let drive_low_shifted = v(pad50)",
              "print drive_low_shifted",
              "alter vload dc = 0", "op",
              "let pad_low = v(pad_rx)",
              "let drive_low = v(pad50)",
              "print pad_low drive_low",
              f"dc vselect 0.5 {DAC_CODES - 0.5} 1",
              "write levels_dac.raw v(select) v(vref)",
              ".endc"]
    return "\n".join(lines)


def output_resistance(level, shifted, shift, load=SOURCE_OHMS):
    """Driver resistance from its pad level with the load's far end at 0 V
    and at shift volts."""
    current = level / load
    current_shifted = (shifted - shift) / load
    return -(shifted - level) / (current_shifted - current)


def measure_levels(corner, ledger):
    folder, text = run(corner, "levels", levels_body(corner.vdd), "driver levels and reference DAC", ledger)
    names = ["pad_high", "pad_low", "drive_high", "drive_low", "drive_high_shifted", "drive_low_shifted"]
    values = printed(text, names, "levels")
    sweep = last_plot(folder / "levels_dac.raw")
    if not np.allclose(sweep["v(select)"], np.arange(DAC_CODES) + 0.5):
        fail("ref_dac", "levels_v", "the code sweep did not cover every code")
    dac = np.real(sweep["v(vref)"])
    if np.any(np.diff(dac) <= 0):
        fail("ref_dac", "levels_v", "not monotonic")
    rout = [output_resistance(values["drive_high"], values["drive_high_shifted"], LOAD_SHIFT),
            output_resistance(values["drive_low"], values["drive_low_shifted"], LOAD_SHIFT)]
    if not values["pad_high"] > values["pad_low"]:
        fail("tx_driver", "pad levels", "high level not above the low level")
    return {"pad_high": values["pad_high"], "pad_low": values["pad_low"],
            "drive_high": values["drive_high"], "drive_low": values["drive_low"],
            "rout": rout, "dac": dac}


def nearest_code(dac, level):
    return int(np.argmin(np.abs(np.asarray(dac) - level)))


# -----------------------------------------------------------------------------
# Small signal: pad, termination and rx_amp at the line's mid level
# -----------------------------------------------------------------------------

def small_signal_body(mid, ref, vdd):
    lines = ["vsupply vdd 0 {vdd}", "",
             "* line at its mid level through the line's impedance",
             f"vline line 0 dc {2 * mid:.6f} ac 1",
             f"rline line pad {SOURCE_OHMS}",
             "xesd pad vdd 0 pad_esd",
             "xterm pad 0 rx_term", "",
             "* reference at the code nearest the mid level"]
    for bit in range(6):
        lines.append(f"rref{bit} {'vdd' if (ref >> bit) & 1 else '0'} ref{bit} 1k")
    lines += [f"xdac {bus('ref', 6)} vref vdd 0 ref_dac",
              "xamp pad vref outp outn vdd 0 rx_amp", "",
              "* four samplers, two evaluating and two in reset",
              "rclock_high vdd clock_high 1k",
              "rclock_low clock_low 0 1k"]
    for sampler in range(4):
        clock = "clock_high" if sampler < 2 else "clock_low"
        lines.append(f"xsampler{sampler} outp outn {clock} q{sampler} qb{sampler} vdd 0 sampler")
    lines += ["", "* pad and termination alone at the mid level",
              f"vcap cap_pad 0 dc {mid:.6f} ac 1",
              "xcap cap_pad vdd 0 pad_esd",
              f"vterm term_pad 0 dc {mid:.6f}",
              "xterm_alone term_pad 0 rx_term", "",
              ".control",
              "op",
              f"let source = {mid:.6f} * v(line) / v(pad)",
              "alter vline dc = $&source",
              "op",
              "let pad_scale = v(pad) / v(line)",
              "let pad_mid = v(pad)",
              "let vref_mid = v(vref)",
              "let output_cm = (v(outp) + v(outn)) / 2",
              f"let term_ohm = {mid:.6f} / (-i(vterm))",
              "print pad_scale pad_mid vref_mid output_cm term_ohm",
              "ac dec 20 1meg 100g",
              "write small_ac.raw v(pad) v(vref) v(outp) v(outn) i(vcap)",
              "noise v(outp,outn) vline dec 20 1meg 100g",
              "setplot previous",
              "write small_noise.raw onoise_spectrum",
              "dc vline 0 1.4 0.01",
              "write small_dc.raw v(pad) v(vref) v(outp) v(outn)",
              ".endc"]
    return "\n".join(lines)


def clip_level(difference_out):
    """Largest output of each sign, and the smaller of the two."""
    difference_out = np.asarray(difference_out, dtype=float)
    if difference_out.size == 0 or not np.all(np.isfinite(difference_out)):
        raise ValueError("output sweep is empty or not finite")
    high, low = difference_out.max(), difference_out.min()
    if not (high > 0 > low):
        raise ValueError("the sweep does not drive the output both ways")
    return min(high, -low)


def measure_small_signal(corner, levels, ledger):
    mid = (levels["pad_high"] + levels["pad_low"]) / 2
    ref = nearest_code(levels["dac"], mid)
    folder, text = run(corner, "small_signal", small_signal_body(mid, ref, corner.vdd),
                       "pad, termination and amplifier at the mid level", ledger)
    values = printed(text, ["pad_scale", "pad_mid", "vref_mid", "output_cm", "term_ohm"], "rx_amp")

    ac = last_plot(folder / "small_ac.raw")
    frequency = np.real(ac["frequency"])
    response = (ac["v(outp)"] - ac["v(outn)"]) / (ac["v(pad)"] - ac["v(vref)"])
    try:
        gain, poles = fit_poles(frequency, response)
    except ValueError as error:
        fail("rx_amp", "poles_hz", str(error))
    if not np.all(np.isfinite(poles)):
        fail("rx_amp", "poles_hz", "no second pole in the response")
    capacitance = -np.imag(np.interp(100e6, frequency, ac["i(vcap)"])) / (2 * np.pi * 100e6)

    # Input-referred to the pad by the gain from the pad to the output.
    pad_gain = abs((ac["v(outp)"][0] - ac["v(outn)"][0]) / ac["v(pad)"][0])
    noise = last_plot(folder / "small_noise.raw")

    sweep = last_plot(folder / "small_dc.raw")
    try:
        swing = clip_level(sweep["v(outp)"] - sweep["v(outn)"])
    except ValueError as error:
        fail("rx_amp", "swing_v", str(error))
    return {"mid": mid, "ref": ref, "scale": values["pad_scale"], "vref": values["vref_mid"],
            "gain": gain, "pad_gain": pad_gain, "poles": poles, "output_cm": values["output_cm"],
            "term": values["term_ohm"], "capacitance": capacitance, "swing": swing,
            "noise_frequency": np.real(noise["frequency"]), "noise_density": np.real(noise["onoise_spectrum"])}


# -----------------------------------------------------------------------------
# Transmit lane into 50 ohm
# -----------------------------------------------------------------------------

TX_PATTERN = (0, 1, 0, 1, 1, 0, 0, 1)   # runs of one and two bits, repeated by the retimer
TX_START = 0.5e-9
TX_SETTLE = 0.9e-9          # first bench phase to the retimer's first clean bit at the pad
TX_TAIL = 1.7e-9            # two whole clock periods after the settling time


def tx_phase_edge(phase):
    """50 % rising crossing of bench phase k (k x 45 degrees) at its source."""
    return TX_START + phase * PERIOD / 8 + BENCH_EDGE / 2


def tx_body(vdd, bits):
    lines = [".include spice/lane_tx.sp", "",
             "vsupply vdd 0 {vdd}", "",
             "* eight phases at 45 degree steps and clk320"]
    for phase in range(8):
        lines += clock_source(f"phase{phase}", f"phase{phase}", vdd, TX_START + phase * PERIOD / 8)
    lines += clock_source("clk320", "clk320", vdd, TX_START, period=BYTE_PERIOD)
    lines += ["", "* bytes from the logic, launched after each clk320 edge"]
    rows = np.asarray(bits, dtype=np.uint8).reshape(-1, 8)
    for position in range(8):
        times, values = bit_points(rows[:, position], BYTE_PERIOD, BENCH_EDGE, 0.0, vdd,
                                   start=TX_START + BYTE_LAUNCH)
        lines.append(pwl_source(f"vdata{position}", f"data{position}_source", "0", times, values))
        lines.append(f"rdata{position} data{position}_source data{position} {SOURCE_OHMS}")
    lines += ["", "* data lane into 50 ohm",
              f"xdata {bus('data', 8)} clk320 phase0 phase2 phase4 phase6 pad_data vdd 0 lane_tx",
              "rdata pad_data 0 50", "",
              "* clock I lane, 1100 on the odd phases, into 50 ohm",
              "xmux_clock vdd vdd 0 0 phase1 phase3 phase5 phase7 mux_clock vdd 0 tx_mux",
              "xdriver_clock mux_clock pad_clock vdd 0 tx_driver",
              "xesd_clock pad_clock vdd 0 pad_esd",
              "rclock pad_clock 0 50", ""]
    stop = TX_START + len(rows) * BYTE_PERIOD + TX_TAIL
    lines += transient(stop, ["v(pad_data)", "v(pad_clock)", "v(xdata.out)", "v(mux_clock)"], "tx.raw")
    return "\n".join(lines)


def launch_delays(time, mux, pad, vdd, middle, direction, grid_start):
    """Phase edge to pad crossing. The mux output crosses within a UI of the
    phase edge that opened its window, and the driver's delay can exceed a
    UI at slow, so each pad crossing is traced back through its mux one."""
    mux_edges = crossings(time, mux, vdd / 2, direction)
    result = []
    for edge in crossings(time, pad, middle, direction):
        before = mux_edges[mux_edges < edge]
        if not before.size or edge - before[-1] > UI:
            fail("tx_driver", f"{direction} delay", f"no mux edge within a UI before the pad's at {edge:.4e} s")
        result.append(edge - before[-1] + latest_before(grid_start, UI, before[-1]))
    if not result:
        fail("tx_driver", f"{direction} delay", "no pad crossing")
    return np.array(result)


def measure_tx(corner, state, ledger):
    levels = state["levels"]
    folder, _ = run(corner, "tx", tx_body(corner.vdd, TX_PATTERN), "transmit lanes into 50 ohm", ledger)
    plot = last_plot(folder / "tx.raw")
    time = plot["time"]
    low, high = levels["drive_low"], levels["drive_high"]
    middle = (low + high) / 2

    # Edges after the retimer's first bits, of both lanes
    settled = time >= TX_START + TX_SETTLE
    data = plot["v(pad_data)"]
    clock = plot["v(pad_clock)"]
    rises, falls = map(np.concatenate, zip(edge_durations(time[settled], data[settled], low, high),
                                           edge_durations(time[settled], clock[settled], low, high)))
    if rises.size < 4 or falls.size < 4:
        fail("tx_driver", "rise_s", "fewer than four edges each way at the pads")
    delays = {}
    for direction in ("rising", "falling"):
        delays[direction] = launch_delays(time[settled], plot["v(xdata.out)"][settled], data[settled],
                                          corner.vdd, middle, direction, tx_phase_edge(0))
    spread = max(np.ptp(value) for value in delays.values())
    if spread > UI / 4:
        fail("tx_mux", "rise_delay_s", f"launch delays spread over {spread * 1e12:.0f} ps")

    # Forwarded clock pattern
    clock_rises = crossings(time[settled], clock[settled], middle, "rising")
    clock_falls = crossings(time[settled], clock[settled], middle, "falling")
    widths = high_times(clock_rises, clock_falls)
    if widths.size < 2:
        fail("tx_driver", "clock_duty_s", "fewer than two clock periods at the pad")
    return {"rise": float(np.mean(rises)), "fall": float(np.mean(falls)),
            "rise_delay": float(np.mean(delays["rising"])), "fall_delay": float(np.mean(delays["falling"])),
            "delay_spread": spread, "clock_duty": float(np.mean(widths)) - 2 * UI,
            "clock_rise_delay": float(np.mean(launch_delays(time[settled], plot["v(mux_clock)"][settled],
                                                            clock[settled], corner.vdd, middle, "rising",
                                                            tx_phase_edge(1)))),
            "clock_fall_delay": float(np.mean(launch_delays(time[settled], plot["v(mux_clock)"][settled],
                                                            clock[settled], corner.vdd, middle, "falling",
                                                            tx_phase_edge(1))))}


# -----------------------------------------------------------------------------
# Clock lanes at several reference codes
# -----------------------------------------------------------------------------

CLOCK_START = 0.3e-9
CLOCK_TAIL = 1.0e-9         # the second rising pad edge to a full swing at ck
RUNNING_PERIODS = 2         # periods before the one in which ck must toggle
RUNNING_STEP = 20e-12       # toggling needs no fine step
RUNNING_LOW = (0, 1, 2, 3, 4)      # after the first code above the low level
RUNNING_HIGH = (-4, -3, -2, -1, 0)  # after the last code below the high level


def pad_source(name, node, low, high, delay, period=PERIOD):
    """A line source with the channel's impedance and a real edge."""
    return clock_source(name, node, high, delay, period=period, edge=PAD_EDGE, low=low)


def clock_lane(name, code, vdd, low, high, divider):
    """One clock lane from its pad to ck, with every lane's delay-line input
    and, for the I lane, the divider."""
    lines = [f"* clock lane at reference code {code}"]
    lines += pad_source(f"pad_{name}", f"pad_{name}", low, high, CLOCK_START)
    lines += code_sources(f"ref_{name}_", code, 6, vdd)
    lines += [f"xesd_{name} pad_{name} vdd 0 pad_esd",
              f"xterm_{name} pad_{name} 0 rx_term",
              f"xdac_{name} {bus(f'ref_{name}_', 6)} vref_{name} vdd 0 ref_dac",
              f"xamp_{name} pad_{name} vref_{name} ampp_{name} ampn_{name} vdd 0 rx_amp",
              f"xconverter_{name} ampp_{name} ampn_{name} converted_{name} vdd 0 clock_converter",
              f"xbuffer_{name} converted_{name} ck_{name} vdd 0 clock_buffer",
              f"xlines_{name} ck_{name} vdd 0 delay_line_load m=16"]
    if divider:
        lines.append(f"xdivider_{name} ck_{name} rxclk320_{name} vdd 0 clock_divider")
    return lines + [""]


def running_candidates(dac, low, high):
    """Codes at both ends of the received swing. The clock lane needs up to
    three codes of overdrive (at slow), so it stops a little inside the swing."""
    dac = np.asarray(dac)
    within = np.flatnonzero((dac > low) & (dac < high))
    if within.size == 0:
        fail("ref_dac", "running_codes", "no code lies inside the received swing")
    codes = {int(within[0]) + step for step in RUNNING_LOW} | {int(within[-1]) + step for step in RUNNING_HIGH}
    return sorted(code for code in codes if 0 <= code < DAC_CODES)


def clock_lanes_body(vdd, low, high, lanes, stop, step):
    """lanes: (name, code, divider) of each clock lane."""
    lines = ["vsupply vdd 0 {vdd}", ""]
    for name, code, divider in lanes:
        lines += clock_lane(name, code, vdd, low, high, divider)
    saved = [f"v(ck_{name})" for name, _, _ in lanes] + [f"v(pad_{lanes[0][0]})"]
    lines += transient(stop, saved, "clock_lanes.raw", step=step)
    return "\n".join(lines)


def pad_to_ck(time, pad, ck, middle, vdd, block):
    """Delays from the pad's mid crossing to ck's, of the second rising edge
    and of the first falling edge, each with an edge of the other way before."""
    result = []
    for direction, edge in (("rising", 1), ("falling", 0)):
        delays = paired_delays(crossings(time, pad, middle, direction),
                               crossings(time, ck, vdd / 2, direction), block, f"pad_to_ck {direction}")
        if delays.size <= edge:
            fail(block, "pad_to_ck", f"too few {direction} edges at ck")
        result.append(delays[edge])
    return result


def measure_clock_lanes(corner, state, ledger):
    """The I lane at the reset code and at two more for the duty change."""
    levels, small = state["levels"], state["small"]
    low, high = levels["pad_low"] / small["scale"], levels["pad_high"] / small["scale"]
    lanes = [("main", CLOCK_REF, True)] + [(f"duty{code}", code, True) for code in DUTY_CODES]
    body = clock_lanes_body(corner.vdd, low, high, lanes, CLOCK_START + PERIOD + CLOCK_TAIL, STEP)
    folder, _ = run(corner, "clock_lanes", body, "clock lanes at three reference codes", ledger)
    plot = last_plot(folder / "clock_lanes.raw")
    time = plot["time"]
    middle = (levels["pad_high"] + levels["pad_low"]) / 2
    delays = {}
    for name, code, _ in lanes:
        if not toggles(time, plot[f"v(ck_{name})"], corner.vdd, 2, 1):
            fail("clock_converter", "pad_to_ck", f"ck does not toggle at reference code {code}")
        delays[code] = pad_to_ck(time, plot["v(pad_main)"], plot[f"v(ck_{name})"], middle, corner.vdd,
                                 "clock_converter")
    codes = sorted(delays)
    skew = [delays[code][1] - delays[code][0] for code in codes]
    return {"rise": float(delays[CLOCK_REF][0]), "fall": float(delays[CLOCK_REF][1]),
            "duty_per_code": float(np.polyfit(codes, skew, 1)[0]), "skews": skew}


def measure_running(corner, state, ledger):
    """Clock lanes at codes next to both ends of the swing, each asked to
    toggle through a whole period after settling."""
    levels, small = state["levels"], state["small"]
    low, high = levels["pad_low"] / small["scale"], levels["pad_high"] / small["scale"]
    candidates = running_candidates(levels["dac"], levels["pad_low"], levels["pad_high"])
    lanes = [(f"run{code}", code, False) for code in candidates]
    settled = CLOCK_START + RUNNING_PERIODS * PERIOD
    body = clock_lanes_body(corner.vdd, low, high, lanes, settled + PERIOD, RUNNING_STEP)
    folder, _ = run(corner, "running", body, "clock lanes at both ends of the swing", ledger)
    plot = last_plot(folder / "clock_lanes.raw")
    late = plot["time"] >= settled
    toggled = [toggles(plot["time"][late], plot[f"v(ck_run{code})"][late], corner.vdd, 1, 1)
               for code in candidates]
    try:
        running = running_range(candidates, toggled)
    except ValueError as error:
        fail("clock_converter", "running_codes", f"{error} (tested {candidates}, toggled {toggled})")
    return {"running": running, "candidates": candidates, "toggled": toggled}


# -----------------------------------------------------------------------------
# Delay pair with its samplers and retimer
# -----------------------------------------------------------------------------

DELAY_START = 0.3e-9
CODE_LEAD = 100e-12         # code change ahead of the bench edge, about 300 ps ahead of ck
LINE_MARGIN = 50e-12
AMP_OHMS = 670              # rx_amp's load resistors, the samplers' source
DELAY_TAIL = 4.0e-9         # last rising edge to the end, the full code at slow on the drawn pair
# Nodes of each line that a rising clock edge crosses rising, each less than a
# period behind the one before at every code: an edge is followed along them.
HOPS = ["a1", "a3", "turn", "b2", "b4"]

# Each line's codes as (code, measured rising edge, rising edge before which
# the code changes). The clocks start high, so the first falling and rising
# edges see code 0 from the operating point, where no load is switched in,
# and both lines give the phase buffer's offsets there. A code may change
# only once the edge before has passed the line's last loaded node, which
# takes more than a period from code 32 up at slow, and must settle about
# 300 ps before its edge reaches the line, or the edge runs up to 7 ps fast.
# A single bit's first edge is within 1 ps of later ones at typical and 4 ps
# at slow, so it is measured at once. The full code turns on many more
# cells, so one edge conditions them first.
LINES = {"i": [(0, 0, 0), (1, 1, 1), (2, 2, 2), (4, 3, 3), (8, 4, 4), (16, 5, 5), (FULL_CODE, 7, 6)],
         "q": [(0, 0, 0), (32, 1, 1), (64, 3, 3), (128, 5, 5), (256, 7, 7)]}
LAGS = {"i": 0.0, "q": UI}


def rising_launch(edge, lag=0.0):
    """Bench time of a rising clock edge, the clocks starting high."""
    return DELAY_START + PERIOD / 2 + edge * PERIOD + lag


def code_steps(line):
    """(time, code) of one line's code source, ahead of its clock edge."""
    return [(0.0 if not index else rising_launch(before, LAGS[line]) - CODE_LEAD, code)
            for index, (code, measured, before) in enumerate(LINES[line])]


def line_nodes(netlist):
    """{(line, hop): net} of the hop nodes, as the cell netlist names them."""
    return {(line, hop): pair_net(netlist, f"xpair.xline_{line}.{hop}") for line in "iq" for hop in HOPS}


def delay_body(vdd, output_cm, nodes):
    lines = ["vsupply vdd 0 {vdd}", "",
             "* forwarded clocks through the port's clock buffers, Q one UI after I"]
    lines += clock_source("clock_i", "drive_i", vdd, DELAY_START, start_high=True)
    lines += clock_source("clock_q", "drive_q", vdd, DELAY_START + UI, start_high=True)
    lines += ["xbuffer_i drive_i ck_i vdd 0 clock_buffer",
              "xbuffer_q drive_q ck_q vdd 0 clock_buffer",
              "xother_i ck_i vdd 0 delay_line_load m=15",
              "xother_q ck_q vdd 0 delay_line_load m=15",
              "xdivider ck_i rxclk320 vdd 0 clock_divider", "",
              "* delay codes, the Q code one UI after the I code as its clock"]
    lines += stepped_code("code_i", DELAY_BITS, code_steps("i"), vdd)
    lines += stepped_code("code_q", DELAY_BITS, code_steps("q"), vdd)
    lines += ["", f"xpair ck_i ck_q ph0 ph1 ph2 ph3 {bus('code_i', DELAY_BITS)} {bus('code_q', DELAY_BITS)} "
                  "vdd 0 delay_pair", "",
              "* samplers at rx_amp's output common mode, and the retimer",
              f"vinp inp_source 0 {output_cm + 0.02:.4f}",
              f"vinn inn_source 0 {output_cm - 0.02:.4f}",
              f"rinp inp_source inp {AMP_OHMS}",
              f"rinn inn_source inn {AMP_OHMS}"]
    lines += [f"xsampler{phase} inp inn ph{phase} q{phase} qb{phase} vdd 0 sampler" for phase in range(4)]
    lines += code_sources("edge_sel", 0, 1, vdd)
    lines += [f"xretimer q0 q1 q2 q3 ph0 ph1 ph2 ph3 rxclk320 edge_sel0 {bus('byte', 8)} vdd 0 rx_retimer", ""]
    stop = rising_launch(max(LINES["i"][-1][1], LINES["q"][-1][1])) + DELAY_TAIL
    saved = ["v(ck_i)", "v(ck_q)", "v(rxclk320)"] + [f"v({net})" for net in nodes.values()]
    saved += [f"v(ph{phase})" for phase in range(4)]
    lines += transient(stop, saved, "delay.raw", options=FLOATING)
    return "\n".join(lines)


def window_delays(line, launches, hops, arrivals, block):
    """Delay of the measured edge at each of a line's codes, after checking
    that the edge before had passed the last loaded node when the code
    changed and that the new code had settled when its edge was launched.
    Edges are followed node by node (hops, then the phase output), so a
    pulse that the full code swallows on its way in costs that edge alone."""
    launches = np.asarray(launches, dtype=float)
    times = hop_arrivals(launches, hops + [arrivals], PERIOD, block, "delay")
    delays = times[:, -1] - launches
    through = times[:, -2] - launches
    result = []
    for index, (code, measured, before) in enumerate(LINES[line]):
        if measured >= delays.size or np.isnan(delays[measured]):
            fail(block, "delay", f"no edge arrived at code {code}")
        if index:
            change = rising_launch(before, LAGS[line]) - CODE_LEAD
            previous = LINES[line][index - 1][1]
            if np.isnan(through[previous]):
                fail(block, "delay", f"the edge of code {LINES[line][index - 1][0]} was lost in the line")
            passed = launches[previous] + through[previous]
            if passed + LINE_MARGIN > change:
                fail(block, "delay", f"code {code} arrives while the edge of the code before is "
                                     f"{(passed - change) * 1e12:.0f} ps short of the last load")
            if launches[before] < change:
                fail(block, "delay", f"code {code} changes after its first edge")
        result.append(delays[measured])
    return np.array(result)


def measure_delay(corner, state, ledger):
    small = state["small"]
    nodes = line_nodes(corner.netlist)
    folder, _ = run(corner, "delay", delay_body(corner.vdd, small["output_cm"], nodes),
                    "delay pair with samplers and retimer", ledger)
    plot = last_plot(folder / "delay.raw")
    time = plot["time"]
    half = corner.vdd / 2
    edges = {name: {direction: crossings(time, plot[f"v({name})"], half, direction)
                    for direction in ("rising", "falling")}
             for name in ["ck_i", "ck_q", "rxclk320"] + list(nodes.values())
             + [f"ph{phase}" for phase in range(4)]}

    # Rising edges through each line
    hops = {line: [edges[nodes[(line, hop)]]["rising"] for hop in HOPS] for line in "iq"}
    line_i = window_delays("i", edges["ck_i"]["rising"], hops["i"], edges["ph0"]["rising"], "delay_line")
    line_q = window_delays("q", edges["ck_q"]["rising"], hops["q"], edges["ph1"]["rising"], "delay_line")

    # Falling edges through the inverting paths: the first one, at code 0
    falls_i = paired_delays(edges["ck_i"]["falling"], edges["ph2"]["rising"], "phase_buffer", "ph2")
    falls_q = paired_delays(edges["ck_q"]["falling"], edges["ph3"]["rising"], "phase_buffer", "ph3")
    offsets = [0.0, line_q[0] - line_i[0], falls_i[0] - line_i[0], falls_q[0] - line_i[0]]

    # Bit weights from the single bits, the full code as a check
    single = [(line, code, delays[index])
              for line, delays in (("i", line_i), ("q", line_q))
              for index, (code, _, _) in enumerate(LINES[line]) if code & (code - 1) == 0]
    fit_lines, fit_codes, fit_delays = zip(*single)
    try:
        bases, weights, _ = fit_bit_weights(fit_lines, fit_codes, fit_delays)
    except ValueError as error:
        fail("delay_line", "bit_weights_s", str(error))
    full_error = line_i[-1] - (bases["i"] + code_bits([FULL_CODE])[0] @ weights)

    # Knots of the delay against the code value, each line from its own base
    knots = sorted((code, delays[index] - bases[line])
                   for line, delays in (("i", line_i), ("q", line_q))
                   for index, (code, _, _) in enumerate(LINES[line]) if code)
    knot_codes = [0] + [code for code, _ in knots]
    knot_delays = [0.0] + [delay for _, delay in knots]
    if np.any(np.diff(knot_delays) <= 0):
        fail("delay_line", "knot_delays_s", "delay does not rise with the code")

    # Divider at the retimer
    rises = edges["ck_i"]["rising"]
    divider = np.array([edge - rises[rises < edge][-1] for edge in edges["rxclk320"]["rising"]
                        if np.any(rises < edge)])
    if divider.size < 3:
        fail("clock_divider", "ck_to_rxclk_s", "fewer than three rxclk320 edges")
    divider = divider[1:]

    late = time >= DELAY_START + PERIOD
    ph_rise, _ = edge_durations(time[late], plot["v(ph0)"][late], 0.0, corner.vdd)
    return {"base": bases["i"], "base_q": bases["q"], "weights": weights, "full_error": full_error,
            "knot_codes": knot_codes, "knot_delays": knot_delays,
            "offsets": offsets, "line_i": line_i, "line_q": line_q,
            "divider": float(np.median(divider)), "divider_spread": float(np.ptp(divider)),
            "ph_rise": float(np.mean(ph_rise)),
            "buffer": float(np.mean(latest_before(rising_launch(0) + BENCH_EDGE / 2, PERIOD, rises)))}


# -----------------------------------------------------------------------------
# Samplers behind rx_amp
# -----------------------------------------------------------------------------

SAMPLER_START = 0.3e-9
APERTURE_TYPICAL = 60e-12   # clock 50 % to the sampling instant at typical, scaled by
BUFFER_TYPICAL = 200e-12    # the clock buffer's delay at the corner
APERTURE_SPAN = 24e-12
APERTURE_PERIODS = 3
SMALL_INPUTS = (40e-3, 5e-3)  # static sampler inputs of the two periods after
RXCLK_AFTER_PH0 = 200e-12   # edge_sel 0 under the retimer's rule


def sampler_offsets(periods, span, centre):
    """Offsets of the data crossings from the clock edges, one per sampler
    edge. Rising and falling crossings each cover the span."""
    grid = centre + np.linspace(-span / 2, span / 2, 2 * periods)
    return np.repeat(grid, 2)


def sampler_pattern(low, high, mid, steps, lead, offsets):
    """Pad source corners: data crossings near each sampler's clock edge,
    then levels mid +- each of steps that flip every sampler's decision each
    period. lead is the delay from the source to the amplifier's output less
    half a clock edge, as the clock sources are timed by their edges' start."""
    points = [(0.0, low)]
    level = low

    def cross(when, target):
        nonlocal level
        points.extend([(when - PAD_EDGE / 2, level), (when + PAD_EDGE / 2, target)])
        level = target

    for index, offset in enumerate(offsets):
        period, sampler = divmod(index, 4)
        cross(SAMPLER_START + period * PERIOD + sampler * UI + offset - lead, high if level == low else low)

    # The last crossings are meant to come after the sampling instant, where
    # each sampler keeps the old value: samplers 0 and 2 low, 1 and 3 high.
    # The small levels start opposite to that. A sampler that took the new
    # value changes q one period later.
    start = SAMPLER_START + len(offsets) // 4 * PERIOD
    for period, step in enumerate(steps):
        for sampler in range(4):
            bit = (sampler + period + 1) % 2
            cross(start + period * PERIOD + sampler * UI - UI / 2 - lead, mid + step if bit else mid - step)
    return points, start


def sampler_body(vdd, ref, ph_edge, points, stop):
    lines = ["vsupply vdd 0 {vdd}", "",
             "* sampling phases with the phase buffer's edges, rxclk320 for the retimer"]
    for phase in range(4):
        lines += clock_source(f"ph{phase}", f"ph{phase}", vdd, SAMPLER_START + phase * UI, edge=ph_edge)
    lines += clock_source("rxclk320", "rxclk320", vdd, SAMPLER_START + RXCLK_AFTER_PH0, period=2 * PERIOD)
    lines += ["", "* data line at the pad"]
    text = " ".join(f"{time:.6e} {level:.6f}" for time, level in points)
    lines += [f"vpad pad_source 0 pwl({text})", f"rpad pad_source pad {SOURCE_OHMS}",
              "xesd pad vdd 0 pad_esd", "xterm pad 0 rx_term"]
    for bit in range(6):
        lines.append(f"rref{bit} {'vdd' if (ref >> bit) & 1 else '0'} ref{bit} 1k")
    lines += [f"xdac {bus('ref', 6)} vref vdd 0 ref_dac",
              "xamp pad vref outp outn vdd 0 rx_amp"]
    lines += [f"xsampler{phase} outp outn ph{phase} q{phase} qb{phase} vdd 0 sampler" for phase in range(4)]
    lines += code_sources("edge_sel", 0, 1, vdd)
    lines += [f"xretimer q0 q1 q2 q3 ph0 ph1 ph2 ph3 rxclk320 edge_sel0 {bus('byte', 8)} vdd 0 rx_retimer", ""]
    saved = ["v(pad)", "v(outp)", "v(outn)"] + [f"v(ph{phase})" for phase in range(4)]
    saved += [f"v(q{phase})" for phase in range(4)]
    saved += [f"v(xsampler{phase}.seta) v(xsampler{phase}.setb)" for phase in range(4)]
    lines += transient(stop, saved, "sampler.raw")
    return "\n".join(lines)


def ramp_delay(edge, time_constants, resolution=0.1e-12):
    """Delay from the middle of a linear ramp to the middle of the ramp after
    a chain of first-order lags."""
    if edge <= 0 or any(value <= 0 for value in time_constants):
        raise ValueError("the ramp and every time constant must be positive")
    length = edge + 12 * sum(time_constants)
    time = np.arange(0.0, length, resolution)
    wave = np.clip(time / edge, 0.0, 1.0)
    for constant in time_constants:
        factor = np.exp(-resolution / constant)
        wave = lfilter([1 - factor], [1, -factor], wave)
    return float(np.interp(0.5, wave, time) - edge / 2)


def first_after(times, start):
    later = times[times > start]
    return later[0] if later.size else np.nan


def measure_sampler(corner, state, ledger):
    levels, small, delay = state["levels"], state["small"], state["delay"]
    vdd = corner.vdd
    low, high = levels["pad_low"] / small["scale"], levels["pad_high"] / small["scale"]
    steps = [value / small["pad_gain"] / small["scale"] for value in SMALL_INPUTS]
    mid = small["vref"] / small["scale"]
    # Source to amplifier crossing through the pad and the amplifier's poles
    pad_delay = ramp_delay(PAD_EDGE, [SOURCE_OHMS / 2 * small["capacitance"]]
                           + [1 / (2 * np.pi * pole) for pole in small["poles"]])
    ph_edge = delay["ph_rise"] / 0.6
    centre = APERTURE_TYPICAL * delay["buffer"] / BUFFER_TYPICAL
    offsets = sampler_offsets(APERTURE_PERIODS, APERTURE_SPAN, centre)
    points, resolve_start = sampler_pattern(low, high, mid, steps, pad_delay - ph_edge / 2, offsets)
    stop = resolve_start + len(steps) * PERIOD + 0.6e-9
    folder, _ = run(corner, "sampler", sampler_body(vdd, small["ref"], ph_edge, points, stop),
                    "samplers behind rx_amp", ledger)
    plot = last_plot(folder / "sampler.raw")
    time = plot["time"]
    half = vdd / 2
    amp = plot["v(outp)"] - plot["v(outn)"]
    amp_edges = crossings(time, amp, 0.0, "both")

    # Data path: pad mid crossing to the amplifier's zero crossing
    middle = (levels["pad_high"] + levels["pad_low"]) / 2
    window = (time > SAMPLER_START - UI) & (time < resolve_start - UI)
    pad_edges = crossings(time[window], plot["v(pad)"][window], middle, "both")
    amp_window = crossings(time[window], amp[window], 0.0, "both")
    data = paired_delays(pad_edges, amp_window, "rx_amp", "pad_to_amp_s")

    # Decisions at the two small inputs: the set lines fall at every
    # decision, q changes where the decision differs from the one before.
    decisions = []
    for sampler in range(4):
        clocks = crossings(time, plot[f"v(ph{sampler})"], half, "rising")
        q_edges = crossings(time, plot[f"v(q{sampler})"], half, "both")
        chosen = clocks[(clocks > resolve_start) & (clocks < resolve_start + len(SMALL_INPUTS) * PERIOD)]
        for clock in chosen:
            falls = [first_after(crossings(time, plot[f"v(xsampler{sampler}.{node})"], half, "falling"), clock)
                     for node in ("seta", "setb")]
            if np.all(np.isnan(falls)) or np.nanmin(falls) > clock + PERIOD:
                fail("sampler", "tau_s", f"sampler {sampler} made no decision after {clock:.4e} s")
            edge = first_after(q_edges, clock)
            changed = np.isfinite(edge) and edge < clock + PERIOD
            decisions.append((sampler, clock, np.nanmin(falls) - clock, edge - clock if changed else np.nan))
    if len(decisions) != 4 * len(SMALL_INPUTS):
        fail("sampler", "tau_s", f"{len(decisions)} decisions on small inputs")

    def sampled_at(instant):
        return np.array([abs(np.interp(clock + instant, time, amp)) for _, clock, _, _ in decisions])

    delays = np.array([decided for _, _, decided, _ in decisions])
    to_q = np.array([changed for _, _, _, changed in decisions])
    order = np.array([sampler for sampler, _, _, _ in decisions])

    # Decisions on crossings near the clock edge
    samples = []
    for index, offset in enumerate(offsets):
        period, sampler = divmod(index, 4)
        clocks = crossings(time, plot[f"v(ph{sampler})"], half, "rising")
        clock = clocks[period]
        crossing = amp_edges[np.argmin(np.abs(amp_edges - (clock + offset)))]
        falls = [first_after(crossings(time, plot[f"v(xsampler{sampler}.{node})"], half, "falling"), clock)
                 for node in ("seta", "setb")]
        if np.all(np.isnan(falls)):
            fail("sampler", "aperture_s", f"sampler {sampler} made no decision after {clock:.4e} s")
        decided = np.nanmin(falls)
        after = np.interp(decided + 100e-12, time, plot[f"v(q{sampler})"]) > half
        rising = index % 2 == 0
        samples.append((crossing - clock, after == rising, decided - clock))
    offsets_seen, took_new, times = map(np.array, zip(*samples))
    directions = np.arange(len(samples)) % 2

    # The sampled voltage depends on the sampling instant, and the instant's
    # fit on tau, so the two are found in turn from the middle of the offsets.
    aperture = float(np.mean(offsets))
    for _ in range(3):
        sampled = sampled_at(aperture)
        slopes = []
        for sampler in range(4):
            first, second = np.flatnonzero(order == sampler)
            slopes.append((delays[second] - delays[first]) / np.log(sampled[first] / sampled[second]))
        tau = float(np.mean(slopes))
        if not tau > 0:
            fail("sampler", "tau_s", "decisions on the smaller input are not slower")
        fits = []
        for direction in (0, 1):
            chosen = directions == direction
            try:
                fits.append(fit_regeneration(offsets_seen[chosen], took_new[chosen], times[chosen], tau=tau))
            except ValueError as error:
                fail("sampler", "aperture_s", f"{('rising', 'falling')[direction]} data: {error}")
        aperture = float(np.mean([instant for instant, _ in fits]))

    # Clock to q, scaled to 10 mV along the regeneration
    sampled = sampled_at(aperture)
    changed = np.isfinite(to_q)
    if np.count_nonzero(changed) < 4:
        fail("sampler", "clock_to_q_s", "fewer than four q changes on small inputs")
    clock_to_q = to_q[changed] + tau * np.log(sampled[changed] / TEN_MV)
    return {"aperture": aperture, "tau": tau, "fits": fits, "clock_to_q": float(np.max(clock_to_q)),
            "placement": float(np.mean(offsets_seen - offsets)), "pad_delay_guess": pad_delay,
            "clock_to_q_all": clock_to_q, "slopes": slopes, "sampled": sampled, "pad_to_amp": float(np.mean(data)),
            "pad_to_amp_spread": float(np.ptp(data)), "samples": samples}


# -----------------------------------------------------------------------------
# Drift of the clock and data paths with supply and temperature
# -----------------------------------------------------------------------------

DRIFT_START = 0.2e-9
DRIFT_STEP = 20e-12         # drift is a ratio of delays, so the step's error cancels
DRIFT_SLACK = (1.05, 1.2)   # ph0 edge against the corner's own, at a faster and a slower point


def drift_points(corner):
    """The corner's own supply and temperature, then the other supply end,
    then the other temperature end."""
    supply = SUPPLY_ENDS[1] if corner.vdd < np.mean(SUPPLY_ENDS) else SUPPLY_ENDS[0]
    temperature = TEMPERATURE_ENDS[1] if corner.temp < np.mean(TEMPERATURE_ENDS) else TEMPERATURE_ENDS[0]
    return [(corner.vdd, corner.temp), (supply, corner.temp), (corner.vdd, temperature)]


def drift_pulse(low, high, scale):
    return (f"[ {low * scale:.6f} {high * scale:.6f} {DRIFT_START:.6e} {PAD_EDGE:.3e} {PAD_EDGE:.3e} "
            f"{PERIOD / 2 - PAD_EDGE:.6e} {PERIOD:.6e} ]")


def drift_stops(corner, points, expected):
    """End of each run, after its second ph0 edge. A lower supply or a higher
    temperature slows the path."""
    return [DRIFT_START + PERIOD + PAD_EDGE / 2
            + expected * DRIFT_SLACK[int(supply < corner.vdd or temperature > corner.temp)]
            for supply, temperature in points]


def drift_body(vdd, low, high, ref, points, stops):
    lines = ["vsupply vdd 0 {vdd}", "",
             "* clock I lane at the reset reference, into its delay line at the mid code"]
    lines += pad_source("pad_clock", "pad_clock", low, high, DRIFT_START)
    # The code bits are tied to the supply node, not to code_sources' fixed
    # levels, so they follow the supply of each drift point as flops would.
    for bit in range(6):
        lines.append(f"rclock_ref{bit} {'vdd' if (CLOCK_REF >> bit) & 1 else '0'} clock_ref{bit} 1k")
    lines += ["xesd_clock pad_clock vdd 0 pad_esd",
              "xterm_clock pad_clock 0 rx_term",
              f"xdac_clock {bus('clock_ref', 6)} vref_clock vdd 0 ref_dac",
              "xamp_clock pad_clock vref_clock ampp_clock ampn_clock vdd 0 rx_amp",
              "xconverter ampp_clock ampn_clock converted vdd 0 clock_converter",
              "xbuffer converted ck_i vdd 0 clock_buffer",
              "xother ck_i vdd 0 delay_line_load m=15",
              "xdivider ck_i rxclk320 vdd 0 clock_divider"]
    for bit in range(DELAY_BITS):
        lines.append(f"rcode{bit} {'vdd' if (MID_CODE >> bit) & 1 else '0'} code{bit} 1k")
    lines += ["rline_q ck_q 0 1k"]
    lines += [f"rcode_q{bit} code_q{bit} 0 1k" for bit in range(DELAY_BITS)]
    lines += [f"xpair ck_i ck_q ph0 ph1 ph2 ph3 {bus('code', DELAY_BITS)} {bus('code_q', DELAY_BITS)} "
              "vdd 0 delay_pair", "",
              "* data lane from its pad to the samplers, and the retimer"]
    lines += pad_source("pad_data", "pad_data", low, high, DRIFT_START)
    for bit in range(6):
        lines.append(f"rref{bit} {'vdd' if (ref >> bit) & 1 else '0'} ref{bit} 1k")
    lines += ["xesd_data pad_data vdd 0 pad_esd",
              "xterm_data pad_data 0 rx_term",
              f"xdac_data {bus('ref', 6)} vref_data vdd 0 ref_dac",
              "xamp_data pad_data vref_data outp outn vdd 0 rx_amp"]
    lines += [f"xsampler{phase} outp outn ph{phase} q{phase} qb{phase} vdd 0 sampler" for phase in range(4)]
    lines += ["redge_sel edge_sel 0 1k",
              f"xretimer q0 q1 q2 q3 ph0 ph1 ph2 ph3 rxclk320 edge_sel {bus('byte', 8)} vdd 0 rx_retimer", "",
              ".save v(pad_clock) v(pad_data) v(ph0) v(outp) v(outn)",
              ".option klu" + FLOATING,
              ".control",
              "set filetype=binary"]
    for index, ((supply, temperature), stop) in enumerate(zip(points, stops)):
        scale = supply / vdd
        lines += [f"alter vsupply dc = {supply}",
                  f"alter @vpad_clock[pulse] = {drift_pulse(low, high, scale)}",
                  f"alter @vpad_data[pulse] = {drift_pulse(low, high, scale)}",
                  f"option temp = {temperature}",
                  f"tran {DRIFT_STEP:.0e} {stop:.6e}",
                  f"write drift{index}.raw"]
    lines.append(".endc")
    return "\n".join(lines)


def measure_drift(corner, state, ledger):
    levels, small, clock, delay = state["levels"], state["small"], state["clock_lanes"], state["delay"]
    points = drift_points(corner)
    low, high = levels["pad_low"] / small["scale"], levels["pad_high"] / small["scale"]
    expected = clock["rise"] + delay["base"] + delay["weights"][DELAY_BITS - 1]
    stops = drift_stops(corner, points, expected)
    folder, _ = run(corner, "drift", drift_body(corner.vdd, low, high, small["ref"], points, stops),
                    "clock and data paths at three supplies and temperatures", ledger)
    clock_delays, data_delays = [], []
    for index, (supply, _) in enumerate(points):
        plot = last_plot(folder / f"drift{index}.raw")
        time = plot["time"]
        middle = (levels["pad_high"] + levels["pad_low"]) / 2 * supply / corner.vdd
        pad_clock = crossings(time, plot["v(pad_clock)"], middle, "rising")
        ph0 = crossings(time, plot["v(ph0)"], supply / 2, "rising")
        # The first edge finds the loads charged to the full supply by the
        # operating point and runs about 90 ps slow, so the second is taken.
        clock_path = paired_delays(pad_clock, ph0, "delay_line", "clock-path drift")
        if clock_path.size < 2:
            fail("delay_line", "clock-path drift", "no second ph0 edge")
        clock_delays.append(clock_path[1])
        amp = plot["v(outp)"] - plot["v(outn)"]
        data = paired_delays(crossings(time, plot["v(pad_data)"], middle, "both"),
                             crossings(time, amp, 0.0, "both"), "rx_amp", "data-path drift")
        if data.size < 4:
            fail("rx_amp", "data-path drift", "fewer than four data crossings")
        data_delays.append(np.mean(data[:2 * (data.size // 2)]))
    vdds, temps = zip(*points)
    try:
        clock_fit = fit_drift(vdds, temps, clock_delays)
        data_fit = fit_drift(vdds, temps, data_delays)
    except ValueError as error:
        fail("drift", "fit", str(error))
    return {"points": points, "clock": clock_delays, "data": data_delays,
            "clock_per_volt": clock_fit[0], "clock_per_kelvin": clock_fit[1],
            "data_per_volt": data_fit[0], "data_per_kelvin": data_fit[1], "stops": stops}


# -----------------------------------------------------------------------------
# Table of one corner
# -----------------------------------------------------------------------------

STEPS = [("levels", lambda corner, state, ledger: measure_levels(corner, ledger)),
         ("small", lambda corner, state, ledger: measure_small_signal(corner, state["levels"], ledger)),
         ("tx", measure_tx),
         ("clock_lanes", measure_clock_lanes),
         ("running", measure_running),
         ("delay", measure_delay),
         ("sampler", measure_sampler),
         ("drift", measure_drift)]


def measure_all(corner, ledger, state):
    for name, step in STEPS:
        state[name] = step(corner, state, ledger)
    return state


def noise_bandwidth(tau):
    """The sampler integrates its input until it regenerates, over about one
    time constant, so its noise bandwidth is taken as 1 / (2 tau)."""
    return 1 / (2 * tau)


def assemble(corner, state, command):
    levels, small, tx, clock = state["levels"], state["small"], state["tx"], state["clock_lanes"]
    delay, sampler, drift = state["delay"], state["sampler"], state["drift"]
    try:
        noise = integrated_noise(small["noise_frequency"], small["noise_density"],
                                 noise_bandwidth(sampler["tau"])) / small["pad_gain"]
    except ValueError as error:
        fail("rx_amp", "input_noise_v", str(error))
    return {
        "generator": f"generated by python -m wadiq.characterise ({command}); do not edit",
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "sources_sha256": source_hashes(),
        "tx": {"level_50_v": levels["drive_high"], "rout_ohm": float(np.mean(levels["rout"])),
               "rise_s": tx["rise"], "fall_s": tx["fall"],
               "rise_delay_s": tx["rise_delay"], "fall_delay_s": tx["fall_delay"],
               "clock_duty_s": tx["clock_duty"]},
        "pad": {"capacitance_f": small["capacitance"]},
        "term": {"resistance_ohm": small["term"]},
        "ref_dac": {"levels_v": list(levels["dac"])},
        "rx_amp": {"gain": small["gain"], "poles_hz": list(small["poles"]), "input_noise_v": noise,
                   "output_cm_v": small["output_cm"], "swing_v": small["swing"]},
        "sampler": {"aperture_s": sampler["aperture"], "tau_s": sampler["tau"],
                    "clock_to_q_s": sampler["clock_to_q"]},
        "clock_lane": {"pad_to_ck_rise_s": clock["rise"], "pad_to_ck_fall_s": clock["fall"],
                       "duty_per_code_s": clock["duty_per_code"],
                       "running_codes": list(state["running"]["running"])},
        "delay_line": {"base_s": delay["base"], "bit_weights_s": list(delay["weights"]),
                       "knot_codes": delay["knot_codes"], "knot_delays_s": delay["knot_delays"]},
        "phase_buffer": {"offsets_s": list(delay["offsets"])},
        "data_path": {"pad_to_amp_s": sampler["pad_to_amp"]},
        "divider": {"ck_to_rxclk_s": delay["divider"]},
        "retimer": {"select_low_s": SELECT_LOW, "select_high_s": SELECT_HIGH, "margin_s": RETIMER_MARGIN},
        "drift": {"clock_per_volt": drift["clock_per_volt"], "clock_per_kelvin": drift["clock_per_kelvin"],
                  "data_per_volt": drift["data_per_volt"], "data_per_kelvin": drift["data_per_kelvin"]},
    }


def characterised_table(corner, command, path, ledger=None):
    """Characterise the blocks at corner and write the table to path."""
    return write_table(characterise(corner, command, ledger), path)


def characterise(corner, command=None, ledger=None, state=None):
    """The parameter table of the model at one corner, from block decks run
    in folders under the corner's run folder. ledger collects each deck's
    CPU seconds and state each step's figures, where given."""
    ledger = {} if ledger is None else ledger
    state = measure_all(corner, ledger, {} if state is None else state)
    command = command or f"called from {Path(sys.argv[0]).name} at {corner.name}"
    return assemble(corner, state, command)


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------

def main():
    corner = corner_from_environment()
    ledger = {}
    command = f"signoff sim benches/model.toml characterise --corner {corner.name}"
    state = {}
    table = characterise(corner, command, ledger, state)
    write_table(table, corner.folder / "table.json")

    for name, seconds in ledger.items():
        print(f"# deck {name}: {seconds:.1f} CPU s")
    print(f"# tx launch delay spread {state['tx']['delay_spread'] * 1e12:.2f} ps, clock lane delays "
          f"{state['tx']['clock_rise_delay'] * 1e12:.1f} / {state['tx']['clock_fall_delay'] * 1e12:.1f} ps")
    print(f"# clock lane toggles at codes {state['running']['candidates']}: {state['running']['toggled']}")
    print(f"# sampler fits (instant, tau) {[(a * 1e12, b * 1e12) for a, b in state['sampler']['fits']]} ps")
    print(f"# drift points {state['drift']['points']}, clock {np.array(state['drift']['clock']) * 1e12} ps, "
          f"data {np.array(state['drift']['data']) * 1e12} ps")
    weights = table["delay_line"]["bit_weights_s"]
    print(f"amp_gain = {table['rx_amp']['gain']:.3f}")
    print(f"amp_pole_ghz = {table['rx_amp']['poles_hz'][0] / 1e9:.3f}")
    print(f"amp_noise_mv = {table['rx_amp']['input_noise_v'] * 1e3:.3f}")
    print(f"sampler_aperture_ps = {table['sampler']['aperture_s'] * 1e12:.1f}")
    print(f"sampler_tau_ps = {table['sampler']['tau_s'] * 1e12:.1f}")
    print(f"clock_to_q_ps = {table['sampler']['clock_to_q_s'] * 1e12:.1f}")
    print(f"pad_to_ck_ps = {table['clock_lane']['pad_to_ck_rise_s'] * 1e12:.1f}")
    print(f"delay_base_ps = {table['delay_line']['base_s'] * 1e12:.1f}")
    print(f"delay_bits_ui = {sum(weights) / UI:.3f}")
    print(f"full_code_error_ps = {state['delay']['full_error'] * 1e12:.1f}")
    print(f"clock_per_volt = {table['drift']['clock_per_volt']:.4f}")
    print(f"clock_per_kelvin_ppm = {table['drift']['clock_per_kelvin'] * 1e6:.1f}")
    print(f"cpu_seconds = {sum(ledger.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
