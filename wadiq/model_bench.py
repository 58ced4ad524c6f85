# =============================================================================
# model_bench.py  bathtub margin and tracking ramp of the model
# =============================================================================

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from model import centring, eye, parameters, rx, tracking, tx
from model.channel import ChannelError, lane_responses
from model.port import UI
from model.waveform import eyes as model_eyes
from wadiq.characterise import characterised_table
from wadiq.prbs import prbs7
from wadiq.spice import SimulationError, corner_from_environment

ROOT            = Path(__file__).resolve().parents[1]
RUN_FOLDER      = ROOT / "build" / "model_bench"
PLOT_FOLDER     = ROOT / "doc" / "plots"
REFERENCE_LANE  = 7
PLOT_TABLE      = ROOT / "model" / "tables" / "ss_1p14V_125C.json"
NEIGHBOUR_LAGS  = (-20e-12, 0.0, 20e-12)    # the port's lane-to-lane skew bound
CLOSED_MARGIN_UI = -0.5                     # no sampling point: the eye counts as closed
EYE_BITS        = 508


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def trained_codes(table, table_path, folder, front):
    """Codes of the reference lane from the logic trained on the model at
    this table, and the training's note. A lane that fails training has no
    sampling point, so its codes are None and its margin is printed as a
    closed eye (a planted fault must fail the row, not stop the bench)."""
    from wadiq.train import train

    result = train(table_path, folder / "train")
    lane = result.lanes[REFERENCE_LANE]
    note = (f"training on the logic took {result.cpu_seconds:.1f} CPU s, "
            f"{sum(entry['failed_step'] is None for entry in result.lanes)} of 16 lanes trained")
    if lane["failed_step"] is not None:
        return None, note + f"; lane {REFERENCE_LANE} failed at {lane['failed_step']}"
    codes = centring.Codes(lane["ref_code"], result.clock_ref_i, result.clock_ref_q, lane["i_code"],
                           lane["q_code"], lane["edge_sel"], centring.codes_per_ui(table))
    return codes, note


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def bathtub_figures(table, front, codes):
    """Worst margin over the neighbours' lags, and the run at the worst lag."""
    worst = None
    for lag in NEIGHBOUR_LAGS:
        margins = eye.sampler_margins(table, front, codes, neighbour_lags=(lag, lag))
        if worst is None or margins.worst_ui < worst[1].worst_ui:
            worst = (lag, margins)
    return worst


def ramp_figures(table, front):
    results = tracking.ramps(table, front)
    tracked = max(result.tracked_ps for result in results.values())
    frozen = max(result.frozen_ps for result in results.values())
    return results, tracked, frozen


def report(table, table_path, codes, source, lag, margins, results, tracked, frozen, crossing):
    noise_mv = table.rx_amp.input_noise_v * 1e3
    print(f"# model figures from the parameter table {table_path} ({table.generator})")
    print(f"# bathtub at an estimated BER of {eye.TARGET_RATE:g}: the rate is an estimate of the model, "
          f"with {eye.JITTER_RMS * 1e12:g} ps rms Gaussian random jitter, {noise_mv:.2f} mV rms rx_amp "
          f"input-referred noise, {rx.BATHTUB_OFFSET_V * 1e3:g} mV sampler offset of the worse sign, "
          f"TX duty distortion {tx.data_duty_s(table) * 1e12:.1f} ps and one code of I/Q residual")
    print(f"# {source}")
    if codes is not None:
        print(f"# neighbours switch PRBS at lags of "
              f"{', '.join(f'{value * 1e12:g}' for value in NEIGHBOUR_LAGS)} ps, worst at {lag * 1e12:g} ps")
        print(f"# lane {REFERENCE_LANE} codes: ref {codes.ref_code}, clock refs {codes.clock_ref_i}/"
              f"{codes.clock_ref_q}, I {codes.i_code}, Q {codes.q_code}, edge_sel {codes.edge_sel}")
        for sampler, (margin, phase) in enumerate(zip(margins.samplers_ui, margins.phases_s)):
            late = np.mod(phase - crossing, UI) - UI / 2
            print(f"# sampler {sampler}: {late * 1e12:+.1f} ps from the middle between data edges, "
                  f"margin {margin:.3f} UI")
    else:
        print(f"# lane {REFERENCE_LANE} has no trained sampling point, so its margin is printed as a "
              f"closed eye ({CLOSED_MARGIN_UI} UI)")
    print(f"# ramp {tracking.FAST_END[0]:g} V {tracking.FAST_END[1]:g} C to {tracking.SLOW_END[0]:g} V "
          f"{tracking.SLOW_END[1]:g} C and back, {tracking.RAMP_BURSTS} bursts each way, one burst every "
          f"{tracking.interval_s() * 1e6:.1f} us")
    for (name, imbalance), result in results.items():
        print(f"# ramp {name}, Q imbalance {imbalance:g} UI, clock phase {result.phase_ps:+.1f} ps, "
              f"deskew codes {result.start_codes[0]}/{result.start_codes[1]}: tracked "
              f"{result.tracked_ps:.1f} ps, frozen "
              f"{result.frozen_ps:.1f} ps, jumps up {result.jumps_up} down {result.jumps_down}, lost edges "
              f"{result.lost_edges}, hand-off errors {result.handoff_errors}, I/Q error at the end "
              f"{result.iq_error_end_ps:.1f} ps"
              + ("" if result.failed_burst is None else f", lane failed at burst {result.failed_burst}"))
    # A ramp that fails its lane shows in tracking_skew_ps, so it is reported, not a bench failure.
    for problem in ramp_failures(results):
        print(f"# ramp problem: {problem}")
    print(f"bathtub_margin_ui = {CLOSED_MARGIN_UI if margins is None else margins.worst_ui:.4f}")
    if codes is not None:
        # The amplifier's own eye, which a fault in rx_amp moves while the pad eye stays put (review LR-2).
        pad, amp = amplifier_eyes(table, codes)
        print(f"# model eye widths on {EYE_BITS} PRBS-7 bits with quiet neighbours: pad {pad.width:.4f} UI, "
              f"rx_amp output {amp.width:.4f} UI")
        print(f"amp_eye_width_ui = {amp.width:.4f}")
    print(f"tracking_skew_ps = {tracked:.2f}")
    print(f"frozen_drift_ps = {frozen:.2f}")


def amplifier_eyes(table, codes):
    bits = prbs7(EYE_BITS)
    quiet = np.zeros(EYE_BITS, dtype=np.uint8)
    return model_eyes(table, bits, [quiet, quiet], 0.0, codes.ref_code)


def ramp_failures(results):
    """Reasons why the ramp did not exercise or survive the loop."""
    problems = []
    if not any(result.jumps_up for result in results.values()):
        problems.append("no upward jump in any ramp")
    if not any(result.jumps_down for result in results.values()):
        problems.append("no downward jump in any ramp")
    lost = sum(result.lost_edges for result in results.values())
    if lost:
        problems.append(f"tracking lost its edge in {lost} bursts")
    failed = [name for name, result in results.items() if result.failed_burst is not None]
    if failed:
        problems.append(f"the lane failed in {len(failed)} ramps (no error-free window at deskew, or an edge "
                        "search past a code end, which fails the lane)")
    wrong = sum(result.handoff_errors for result in results.values())
    if wrong:
        problems.append(f"{wrong} jumps left rx_retimer outside its window")
    return problems


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def plot(table, table_path, margins, lag, folder=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = PLOT_FOLDER if folder is None else folder
    folder.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    for sign, tub in margins.bathtubs.items():
        centre = margins.phases_s[0]
        offset = ((tub.phase - centre + UI / 2) % UI - UI / 2)
        order = np.argsort(offset)
        axes.semilogy(offset[order] / UI, tub.rate[order],
                      label=f"offset {sign * rx.BATHTUB_OFFSET_V * 1e3:+g} mV")
    axes.axhline(eye.TARGET_RATE, color="gray", linestyle=":")
    axes.axvline(0.0, color="gray", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling phase from sampler 0's point (UI)")
    axes.set_ylabel("estimated BER")
    source = table.generator.split(" (")[0].split(";")[0]
    axes.set_title(f"model bathtub of lane {REFERENCE_LANE} at {table.corner.name}, "
                   f"{eye.JITTER_RMS * 1e12:g} ps rms jitter, neighbour lag {lag * 1e12:g} ps\n"
                   f"(python -m wadiq.model_bench --plots; table {source})", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    name = {"tt": "typical", "ss": "slow", "ff": "fast"}.get(table.corner.process, table.corner.name)
    path = folder / f"bathtub_{name}.png"
    figure.savefig(path)
    plt.close(figure)
    return path


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def run(table_path, folder, trained=True):
    table = parameters.load(table_path)
    front = rx.sampler_input(table, lane_responses(table))
    if trained:
        codes, source = trained_codes(table, table_path, folder, front)
    else:
        codes, source = centring.centre(table, front), "codes from the model's own centring, not trained"
    lag, margins, crossing = None, None, None
    if codes is not None:
        lag, margins = bathtub_figures(table, front, codes)
        crossing = centring.crossing_s(front, margins.threshold_v)
    results, tracked, frozen = ramp_figures(table, front)
    return table, codes, source, lag, margins, results, tracked, frozen, crossing


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m wadiq.model_bench")
    parser.add_argument("--table", type=Path,
                        help="use this parameter table instead of characterising the blocks")
    parser.add_argument("--plots", action="store_true",
                        help="write the bathtub plot of the slow corner's committed table and stop")
    parser.add_argument("--untrained", action="store_true",
                        help="take the model's own centring instead of training the logic")
    options = parser.parse_args(arguments)
    try:
        if options.plots:
            path = options.table or PLOT_TABLE
            table = parameters.load(path)
            front = rx.sampler_input(table, lane_responses(table))
            if options.untrained:
                codes, source = centring.centre(table, front), "codes from the model's own centring"
            else:
                codes, source = trained_codes(table, path, RUN_FOLDER, front)
                if codes is None:
                    raise RuntimeError(f"no bathtub to plot: {source}")
            lag, margins = bathtub_figures(table, front, codes)
            print(f"# {source}")
            print(f"# wrote {plot(table, path, margins, lag)}")
            return 0

        if options.table:
            table_path, folder = options.table, RUN_FOLDER
        else:
            corner = corner_from_environment()
            table_path = characterised_table(corner, f"signoff sim signoff/wadiq.toml model --corner {corner.name}",
                                             corner.folder / "table.json")
            folder = corner.folder
        before = cpu_seconds()
        figures = run(table_path, folder, trained=not options.untrained)
        report(figures[0], table_path, *figures[1:])
        print(f"# model CPU time {cpu_seconds() - before:.1f} s, whole bench {cpu_seconds():.1f} s")
    except (parameters.ParameterError, ChannelError, SimulationError, ValueError, OSError,
            ImportError, RuntimeError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
