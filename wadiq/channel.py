# =============================================================================
# channel.py  channel loss, pulse response and crosstalk check
# =============================================================================

import argparse
import re
import resource
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from wadiq.prbs import prbs7
from wadiq.pwl import bit_points, pwl_source
from wadiq.raw import RawError, last_plot

ROOT           = Path(__file__).resolve().parents[1]
CHANNEL        = ROOT / "benches" / "channel.sp"
RUN_FOLDER     = ROOT / "build" / "channel"
PLOT_FOLDER    = ROOT / "doc" / "plots"
COMMAND        = "python -m wadiq.channel --plots"

UI             = 390.625e-12
EDGE           = 40e-12   # 0 to 100 %
SWING          = 0.5      # V into 50 ohm, so the source EMF is twice this
PORT           = 50.0
PAD            = 200e-15
NYQUIST        = 1.28e9

FREQUENCY_STEP = 20e6     # 1.28 GHz falls on the grid
FREQUENCY_STOP = 40e9
TIME_STEP      = 1e-12
PULSE_START    = 200e-12  # 50 % point of the rising edge
PULSE_STOP     = 12e-9
CROSSTALK_BITS = 768      # 300 ns
SEEDS          = (0x7F, 0x35)

Eye = namedtuple("Eye", "width height centre")


class ChannelError(RuntimeError):
    """ngspice failed or a figure could not be measured."""


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _vector(name, values):
    if values is None:
        raise ValueError(f"{name}: missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name}: need a 1-D array of at least 2 values")
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name}: not numeric")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return array


def _grid(name, values):
    grid = _vector(name, values)
    if np.iscomplexobj(grid):
        raise ValueError(f"{name}: must be real")
    steps = np.diff(grid)
    step = float(steps.mean())
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise ValueError(f"{name}: must rise in equal steps")
    return grid.astype(float), step


def _same_length(name, values, reference):
    array = _vector(name, values)
    if array.shape != reference.shape:
        raise ValueError(f"{name}: {array.size} values against {reference.size}")
    return array


# -----------------------------------------------------------------------------
# S21 and pulse response
# -----------------------------------------------------------------------------

def s21_from_nodes(source, far):
    """S21 between matched ports from the source EMF and the far-end voltage."""
    source = _vector("source", source)
    far = _same_length("far", far, source)
    if np.any(source == 0):
        raise ValueError("source: zero EMF")
    return 2 * far / source


def trapezoid_spectrum(frequency, width=UI, edge=EDGE, amplitude=1.0, start=0.0):
    """Spectrum of a pulse with linear edges and 50 % points at start and
    start + width."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + width / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_from_s21(frequency, s21, width=UI, edge=EDGE, swing=SWING,
                   start=PULSE_START, step=TIME_STEP):
    """Far-end response to a one-bit pulse of the given swing into 50 ohm, by
    inverse FFT of S21 sampled from 0 Hz in equal steps."""
    frequency, spacing = _grid("frequency", frequency)
    s21 = _same_length("s21", s21, frequency)
    if abs(frequency[0]) > 1e-6 * spacing:
        raise ValueError("frequency: sweep must start at 0 Hz")
    count = int(round(1 / (spacing * step)))
    if count < 2 * (frequency.size - 1):
        raise ValueError("step: coarser than the sweep resolves")

    far = s21 / 2 * trapezoid_spectrum(frequency, width, edge, 2 * swing, start)
    volts = np.fft.irfft(far, count) * count * spacing
    time = np.arange(count) / (count * spacing)
    return time, volts


def mismatch_percent(reference, other):
    """Largest difference as a percent of the reference's peak."""
    reference = _vector("reference", reference)
    other = _same_length("other", other, reference)
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference: all zero")
    return 100 * np.max(np.abs(other - reference)) / peak


# -----------------------------------------------------------------------------
# Cursors and worst-case eye
# -----------------------------------------------------------------------------

def _peak_time(time, pulse):
    index = int(np.argmax(pulse))
    if pulse[index] <= 0:
        raise ValueError("pulse: no positive peak")
    return time[index]


def cursors(time, pulse, ui=UI, main=None):
    """Samples of a pulse response at UI spacing from its main cursor (the
    peak unless given). Returns the main time, offsets in UI and values."""
    time, _ = _grid("time", time)
    pulse = _same_length("pulse", pulse, time)
    if main is None:
        main = _peak_time(time, pulse)
    elif not time[0] <= main <= time[-1]:
        raise ValueError("main: outside the record")
    first = int(np.ceil((time[0] - main) / ui - 1e-9))
    last = int(np.floor((time[-1] - main) / ui + 1e-9))
    offsets = np.arange(first, last + 1)
    return main, offsets, np.interp(main + offsets * ui, time, pulse)


def worst_eye(time, pulse, ui=UI, aggressors=()):
    """Peak-distortion eye of a 0/1 pulse response, with every other cursor
    and every aggressor cursor taken at its worst sign. The threshold sits
    midway between the steady levels. The centre is midway between the eye's
    edges, and the height is its largest opening."""
    time, step = _grid("time", time)
    pulse = _same_length("pulse", pulse, time)
    aggressors = [_same_length(f"aggressor {index}", values, time)
                  for index, values in enumerate(aggressors)]
    main = _peak_time(time, pulse)

    window = time[(time >= main - 1.5 * ui) & (time <= main + 1.5 * ui)]
    reach = int(np.ceil((time[-1] - time[0]) / ui)) + 1
    opening = np.interp(window, time, pulse)
    for k in range(-reach, reach + 1):
        shifted = window + k * ui
        if k:
            opening -= np.abs(np.interp(shifted, time, pulse, left=0, right=0))
        for values in aggressors:
            opening -= np.abs(np.interp(shifted, time, values, left=0, right=0))

    best = int(np.argmax(opening))
    height = float(opening[best])
    if height <= 0:
        return Eye(0.0, height, float(window[best]))
    left = best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    right = best
    while right < window.size - 1 and opening[right + 1] > 0:
        right += 1
    start = window[left]
    if left > 0:
        start -= step * opening[left] / (opening[left] - opening[left - 1])
    stop = window[right]
    if right < window.size - 1:
        stop += step * opening[right] / (opening[right] - opening[right + 1])
    return Eye(float(stop - start), height, float((start + stop) / 2))


# -----------------------------------------------------------------------------
# Testbench decks
# -----------------------------------------------------------------------------

def _channel(tag, sources, pads):
    """One channel3 with 50 ohm at every end. sources maps each driven line
    to a function that writes its EMF card. pads is 'none', 'far' or 'both'."""
    cards = [f"x{tag} " + " ".join(f"{tag}_near{line}" for line in (1, 2, 3)) + " "
             + " ".join(f"{tag}_far{line}" for line in (1, 2, 3)) + " channel3"]
    for line in (1, 2, 3):
        near = f"{tag}_near{line}"
        far = f"{tag}_far{line}"
        if line in sources:
            cards.append(sources[line](f"v{tag}_emf{line}", f"{tag}_emf{line}"))
            cards.append(f"r{tag}_source{line} {tag}_emf{line} {near} {PORT:g}")
        else:
            cards.append(f"r{tag}_near{line} {near} 0 {PORT:g}")
        cards.append(f"r{tag}_far{line} {far} 0 {PORT:g}")
        if pads in ("far", "both"):
            cards.append(f"c{tag}_far{line} {far} 0 {PAD:g}")
        if pads == "both":
            cards.append(f"c{tag}_near{line} {near} 0 {PAD:g}")
    return cards


def _ac_source(name, node):
    return f"{name} {node} 0 dc 1 ac 1"


def _pwl(times, values):
    return lambda name, node: pwl_source(name, node, "0", times, values)


def _deck(title, cards, analysis, raw, vectors):
    return "\n".join([
        title,
        f".include {CHANNEL}",
        *cards,
        ".control",
        analysis,
        f"write {raw} " + " ".join(f"v({vector})" for vector in vectors),
        ".endc",
        ".end",
        "",
    ])


def ac_deck(raw):
    points = int(round(FREQUENCY_STOP / FREQUENCY_STEP)) + 1
    cards = (_channel("bare", {2: _ac_source}, "none")
             + _channel("pads", {2: _ac_source}, "both")
             + _channel("pulse", {2: _ac_source}, "far")
             + _channel("left", {1: _ac_source}, "far")
             + _channel("right", {3: _ac_source}, "far"))
    vectors = ["bare_emf2", "bare_far2", "pads_emf2", "pads_far2", "pulse_emf2",
               "pulse_far2", "left_emf1", "left_far2", "right_emf3", "right_far2"]
    return _deck("channel ac sweep", cards, f"ac lin {points} 0 {FREQUENCY_STOP:g}",
                 raw, vectors)


def pulse_deck(raw):
    emf = 2 * SWING
    times = [0.0, PULSE_START - EDGE / 2, PULSE_START + EDGE / 2,
             PULSE_START + UI - EDGE / 2, PULSE_START + UI + EDGE / 2]
    values = [0.0, 0.0, emf, emf, 0.0]
    cards = _channel("pulse", {2: _pwl(times, values)}, "far")
    analysis = f"tran {TIME_STEP:g} {PULSE_STOP:g} 0 {TIME_STEP:g}"
    return _deck("channel pulse response", cards, analysis, raw, ["pulse_emf2", "pulse_far2"])


def crosstalk_deck(raw):
    sources = {}
    for line, seed in zip((1, 3), SEEDS):
        bits = prbs7(CROSSTALK_BITS, seed)
        sources[line] = _pwl(*bit_points(bits, UI, EDGE, 0.0, 2 * SWING))
    cards = _channel("quiet", sources, "far")
    analysis = f"tran 5p {CROSSTALK_BITS * UI:g} 0 5p"
    return _deck("channel crosstalk", cards, analysis, raw, ["quiet_near2", "quiet_far2"])


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(name, text):
    """Run one deck in the run folder and return its last plot and the CPU
    seconds it took."""
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    (RUN_FOLDER / ".spiceinit").write_text("set num_threads=1\n")
    deck = RUN_FOLDER / f"{name}.sp"
    raw = RUN_FOLDER / f"{name}.raw"
    log = RUN_FOLDER / f"{name}.log"
    deck.write_text(text)
    raw.unlink(missing_ok=True)

    before = _child_cpu()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN_FOLDER,
                            capture_output=True, text=True)
    cpu = _child_cpu() - before
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ChannelError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise ChannelError(f"ngspice reported {errors[0].strip()!r} on {deck}")
    if not raw.exists():
        raise ChannelError(f"ngspice wrote no {raw}, see {log}")
    try:
        return last_plot(raw), cpu
    except RawError as error:
        raise ChannelError(str(error)) from error


def _get(plot, name):
    if name not in plot:
        raise ChannelError(f"vector {name} missing from the ngspice output")
    return plot[name]


def _transient(plot, stop):
    time = np.real(_get(plot, "time"))
    if time[-1] < stop * (1 - 1e-6):
        raise ChannelError(f"transient stopped at {time[-1]:g} s of {stop:g} s")
    return time


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def _loss_db(frequency, s21, at):
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at:
        raise ChannelError(f"{at:g} Hz is not on the sweep")
    return -20 * np.log10(np.abs(s21[index]))


def measure():
    """Run the three decks and return the figures and the curves to plot."""
    ac, _ = run_ngspice("ac", ac_deck("ac.raw"))
    frequency = np.real(_get(ac, "frequency"))
    s21 = {tag: s21_from_nodes(_get(ac, f"v({tag}_emf{line})"), _get(ac, f"v({tag}_far2)"))
           for tag, line in (("bare", 2), ("pads", 2), ("pulse", 2), ("left", 1), ("right", 3))}
    fft_time, fft_pulse = pulse_from_s21(frequency, s21["pulse"])
    aggressors = [pulse_from_s21(frequency, s21[tag])[1] for tag in ("left", "right")]

    transient, _ = run_ngspice("pulse", pulse_deck("pulse.raw"))
    time = _transient(transient, PULSE_STOP)
    uniform = np.arange(0.0, PULSE_STOP, TIME_STEP)
    pulse = np.interp(uniform, time, np.real(_get(transient, "v(pulse_far2)")))
    reference = np.interp(uniform, fft_time, fft_pulse)

    crosstalk, crosstalk_cpu = run_ngspice("crosstalk", crosstalk_deck("crosstalk.raw"))
    _transient(crosstalk, CROSSTALK_BITS * UI)

    eye = worst_eye(uniform, pulse)
    clean = worst_eye(fft_time, fft_pulse)
    noisy = worst_eye(fft_time, fft_pulse, aggressors=aggressors)
    main, offsets, values = cursors(uniform, pulse, main=eye.centre)
    cursor = dict(zip(offsets.tolist(), values))

    figures = {
        "loss_db_1g28": _loss_db(frequency, s21["bare"], NYQUIST),
        "loss_pads_db_1g28": _loss_db(frequency, s21["pads"], NYQUIST),
        "pulse_peak_mv": 1e3 * np.max(pulse),
        "pulse_mismatch_pct": mismatch_percent(reference, pulse),
        "cursor_pre1_mv": 1e3 * cursor.get(-1, np.nan),
        "cursor_main_mv": 1e3 * cursor.get(0, np.nan),
        "cursor_post1_mv": 1e3 * cursor.get(1, np.nan),
        "cursor_post2_mv": 1e3 * cursor.get(2, np.nan),
        "cursor_post3_mv": 1e3 * cursor.get(3, np.nan),
        "isi_eye_width_ui": eye.width / UI,
        "isi_eye_width_ps": 1e12 * eye.width,
        "isi_eye_height_mv": 1e3 * eye.height,
        "isi_closure_ps": 1e12 * (UI - eye.width),
        "isi_closure_mv": 1e3 * (SWING - eye.height),
        "fext_peak_mv": 1e3 * np.max(np.abs(np.real(_get(crosstalk, "v(quiet_far2)")))),
        "next_peak_mv": 1e3 * np.max(np.abs(np.real(_get(crosstalk, "v(quiet_near2)")))),
        "crosstalk_closure_ps": 1e12 * (clean.width - noisy.width),
        "tran_300ns_cpu_s": crosstalk_cpu,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ChannelError(f"{name} could not be measured")
    curves = {"frequency": frequency, "s21": s21, "time": uniform, "pulse": pulse,
              "reference": reference, "main": main, "offsets": offsets, "cursors": values}
    return figures, curves


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def plot(curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    PLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    frequency = curves["frequency"]
    shown = (frequency > 0) & (frequency <= 20e9)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for tag, label in (("bare", "trace, 50 ohm ports"), ("pads", "with 200 fF pads")):
        axes.plot(frequency[shown] / 1e9, 20 * np.log10(np.abs(curves["s21"][tag][shown])),
                  label=label)
    axes.axvline(NYQUIST / 1e9, color="gray", linestyle=":", label="1.28 GHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_title(f"channel3 insertion loss ({COMMAND})", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT_FOLDER / "channel_loss.png")
    plt.close(figure)

    time = curves["time"]
    shown = time <= curves["main"] + 8 * UI
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time[shown] * 1e9, curves["pulse"][shown] * 1e3, label="transient")
    axes.plot(time[shown] * 1e9, curves["reference"][shown] * 1e3, linestyle="--",
              label="FFT of S21")
    marked = curves["main"] + curves["offsets"] * UI <= time[shown][-1]
    axes.plot((curves["main"] + curves["offsets"][marked] * UI) * 1e9,
              curves["cursors"][marked] * 1e3, "o", markersize=4, label="cursors")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("far end (mV)")
    axes.set_title(f"channel3 pulse response, 0.5 V swing ({COMMAND})", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT_FOLDER / "channel_pulse.png")
    plt.close(figure)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m wadiq.channel")
    parser.add_argument("--plots", action="store_true", help="also write doc/plots")
    options = parser.parse_args(arguments)
    try:
        figures, curves = measure()
        if options.plots:
            plot(curves)
    except (ChannelError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
