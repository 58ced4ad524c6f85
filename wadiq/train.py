# =============================================================================
# train.py  training of the port logic on the model
# =============================================================================

import argparse
import json
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wadiq import logic_bench

LANES = 16
LANE_FIELDS = ("ref_code", "i_code", "q_code", "edge_sel", "failed_step")
STEP_NAMES = (None, "reference", "codes_per_ui", "duty", "iq", "deskew", "align", "tracking")
TRACE_FIELDS = ("word_time", "ref_code", "i_code", "q_code", "edge_sel", "clock_ref_i", "clock_ref_q")
PLOT_LANE = 7


class TrainingError(RuntimeError):
    """The training could not run or left no complete result."""


@dataclass
class TrainingResult:
    lanes: list                 # per lane: ref_code, i_code, q_code, edge_sel, failed_step
    clock_ref_i: int
    clock_ref_q: int
    cpu_seconds: float
    trace: dict                 # codes against word time, arrays of TRACE_FIELDS
    training_words: float       # word cycles from die B's reset release to trained
    released_word: float


def _per_lane(name, values):
    if values is None:
        return None
    values = np.asarray(values, dtype=float)
    if values.shape != (LANES,) or not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: need {LANES} finite values")
    return values.tolist()


def _offsets(values):
    if values is None:
        return None
    values = np.asarray(values)
    if values.shape != (LANES,) or not np.all(values == np.round(values)):
        raise ValueError(f"ref_offset_codes: need {LANES} whole codes")
    return [int(value) for value in values]


# -----------------------------------------------------------------------------
# Result files
# -----------------------------------------------------------------------------

def _integer(value, low, high, where):
    if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
        raise TrainingError(f"{where}: {value!r} is not an integer from {low} to {high}")
    return value


def read_result(folder):
    """The training's result from its run folder; raises on a missing,
    failed or incomplete result."""
    results = Path(folder) / "results"
    try:
        record = logic_bench.read_case(results / "training.json")
    except logic_bench.BenchError as error:
        raise TrainingError(str(error)) from None
    if record["status"] != "pass":
        reason = record.get("error") or "; ".join(record["misses"]) or "no reason given"
        raise TrainingError(f"training {record['status']}: {reason}")

    details = record["details"]
    lanes = details.get("lanes")
    if not isinstance(lanes, list) or len(lanes) != LANES:
        raise TrainingError(f"training result holds {0 if not isinstance(lanes, list) else len(lanes)} lanes")
    checked = []
    for number, lane in enumerate(lanes):
        if not isinstance(lane, dict) or set(lane) != set(LANE_FIELDS):
            raise TrainingError(f"lane {number}: fields {sorted(lane) if isinstance(lane, dict) else lane}")
        where = f"lane {number}"
        if lane["failed_step"] not in STEP_NAMES:
            raise TrainingError(f"{where}: unknown failed step {lane['failed_step']!r}")
        checked.append({"ref_code": _integer(lane["ref_code"], 0, 63, where),
                        "i_code": _integer(lane["i_code"], 0, 511, where),
                        "q_code": _integer(lane["q_code"], 0, 511, where),
                        "edge_sel": _integer(lane["edge_sel"], 0, 1, where),
                        "failed_step": lane["failed_step"]})

    clock_i = _integer(details.get("clock_ref_i"), 0, 63, "clock_ref_i")
    clock_q = _integer(details.get("clock_ref_q"), 0, 63, "clock_ref_q")
    words = details.get("training_words")
    released = details.get("released_word")
    for name, value in (("training_words", words), ("released_word", released)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value >= 0:
            raise TrainingError(f"{name}: {value!r}")

    try:
        with np.load(results / "training_trace.npz") as data:
            trace = {name: np.array(data[name]) for name in TRACE_FIELDS}
    except (OSError, KeyError, ValueError) as error:
        raise TrainingError(f"training trace can't be read: {error}") from None
    length = len(trace["word_time"])
    if length == 0 or any(len(values) != length for values in trace.values()):
        raise TrainingError("training trace is empty or ragged")
    return TrainingResult(checked, clock_i, clock_q, float(record["cpu_s"]), trace, float(words),
                          float(released))


# -----------------------------------------------------------------------------
# Training
# -----------------------------------------------------------------------------

def train(table_path, folder, seed=1, q_skew_s=None, lane_skew_s=None, phase_s=0.0, ref_offset_codes=None):
    """Trains the port logic (16 lanes, reference lane 7) on the model at one
    parameter table in folder and returns the trained codes. One die runs,
    its transmitter looped through the model into its own receiver and its
    sideband requester wired to its own responder through the bench's
    delays, which halves the simulation against two dies. The CPU time
    counts the simulator and its Python, build included. ref_offset_codes
    moves each lane's reference by that many codes once reference search
    is over, and the result gives the moved reference."""
    table_path = Path(table_path).resolve()
    if not table_path.is_file():
        raise TrainingError(f"parameter table {table_path} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    arguments = {"table": str(table_path), "seed": int(seed), "phase_s": float(phase_s), "loop": True,
                 "q_skew_s": _per_lane("q_skew_s", q_skew_s), "lane_skew_s": _per_lane("lane_skew_s", lane_skew_s),
                 "ref_offset_codes": _offsets(ref_offset_codes)}
    path = folder / "training_arguments.json"
    path.write_text(json.dumps(arguments, indent=1) + "\n")
    (folder / "results" / "training_trace.npz").unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        logic_bench.simulate(folder, ("training",), extra_env={"WADIQ_TRAINING": str(path)}, loop=True)
    except logic_bench.BenchError as error:
        raise TrainingError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    result = read_result(folder)
    result.cpu_seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def plot_trace(result, path, lane=PLOT_LANE, title="", footer="python -m wadiq.train --plots"):
    """Codes of one lane and the clock references against word time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # each code holds until training ends
    trace = {name: np.concatenate([values, values[-1:]]) for name, values in result.trace.items()}
    words = trace["word_time"] - result.released_word
    words[-1] = max(words[-1], result.training_words)
    figure, (codes, references) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5),
                                              gridspec_kw={"height_ratios": [2, 1]})
    codes.step(words, trace["i_code"][:, lane], where="post", label="I code")
    codes.step(words, trace["q_code"][:, lane], where="post", label="Q code", linestyle="--")
    codes.set_ylabel("delay code")
    codes.set_ylim(-10, 521)
    codes.legend(loc="upper left")
    codes.grid(alpha=0.3)
    codes.set_title(title)
    references.step(words, trace["ref_code"][:, lane], where="post", label=f"lane {lane} reference")
    references.step(words, trace["clock_ref_i"], where="post", label="clock I reference")
    references.step(words, trace["clock_ref_q"], where="post", label="clock Q reference")
    references.set_ylabel("ref_dac code")
    references.set_xlabel("word cycles after die B leaves reset (80 MHz)")
    references.legend(loc="upper right", fontsize="small")
    references.grid(alpha=0.3)
    references.axvline(result.training_words, color="k", linestyle=":", linewidth=1)
    figure.text(0.01, 0.005, f"{footer}, {result.training_words:.0f} word cycles to trained (dotted)",
                fontsize="x-small", color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(arguments=None):
    root = Path(__file__).resolve().parents[1]
    parser = argparse.ArgumentParser(prog="python -m wadiq.train")
    parser.add_argument("--table", default=str(root / "model" / "tables" / "tt_1p20V_25C.json"))
    parser.add_argument("--folder", default=str(root / "build" / "work" / "train"))
    parser.add_argument("--plots", action="store_true", help="write doc/plots/training_trace.png")
    options = parser.parse_args(arguments)

    result = train(options.table, options.folder)
    for number, lane in enumerate(result.lanes):
        print(f"lane {number:2d}: ref {lane['ref_code']:2d}  I {lane['i_code']:3d}  Q {lane['q_code']:3d}  "
              f"edge_sel {lane['edge_sel']}  failed {lane['failed_step'] or '-'}")
    print(f"clock references: I {result.clock_ref_i}, Q {result.clock_ref_q}")
    print(f"training: {result.training_words:.0f} word cycles, {result.cpu_seconds:.1f} CPU s")
    if options.plots:
        path = root / "doc" / "plots" / "training_trace.png"
        plot_trace(result, path, title=f"Training of the RTL (Icarus) on the model, table {Path(options.table).stem}, "
                                       f"lane {PLOT_LANE}",
                   footer=f"python -m wadiq.train --plots, model table {Path(options.table).name}")
        print(f"plot: {path}")


if __name__ == "__main__":
    try:
        main()
    except TrainingError as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
