# =============================================================================
# logic_bench.py  cocotb logic bench of the port around the model
# =============================================================================

import argparse
import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
TOP = "wadiq_logic_tb"
CASES_MODULE = "logic_cases"

# cases of the signed-off bench, in the order they run
CASES = ("reset_outputs", "registers_out_of_range", "train_typical", "train_slow", "train_fast",
         "iq_late_lane_slow", "iq_late_lane_fast", "phase_sweep_fast", "late_receiver",
         "reference_failure", "tracking_ramp")

STATUSES = ("pass", "fail", "error")
# numerical libraries stay on one thread, so the bench keeps to its cores
THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")


class BenchError(RuntimeError):
    """The bench could not run or left a result that can't be read."""


# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------

def sources(rtl=ROOT / "rtl"):
    """RTL files in compile order (packages first), then the bench wrapper."""
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog files in {rtl}")
    packages = [path for path in files if path.name.endswith("_pkg.sv")]
    packages.sort(key=lambda path: (path.name != "wadiq_pkg.sv", path.name))
    others = [path for path in files if path not in packages]
    return packages + others + [BENCH / f"{TOP}.sv"]


def _environment():
    for name in THREAD_VARIABLES:
        os.environ[name] = "1"
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)


def simulate(folder, cases, extra_env=None, rtl=ROOT / "rtl", module=CASES_MODULE, loop=False):
    """Builds the bench in folder and runs the named cocotb cases there,
    with die B looped to itself if loop. Returns the folder of the per-case
    result files."""
    _environment()
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for name in cases:
        (results / f"{name}.json").unlink(missing_ok=True)

    environment = {"WADIQ_LOGIC_RESULTS": str(results)}
    environment.update(extra_env or {})
    for name, value in environment.items():
        os.environ[name] = value

    runner = get_runner("icarus")
    try:
        runner.build(sources=[str(path) for path in sources(rtl)], hdl_toplevel=TOP,
                     build_dir=folder / "sim_build", timescale=("1ps", "1ps"), always=True,
                     parameters={"LOOP": int(loop)}, log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, testcase=list(cases), results_xml=str(folder / "results.xml"), seed=1,
                    log_file=folder / "simulation.log")
    except SystemExit as stop:
        raise BenchError(f"the simulation stopped with status {stop.code}, see {folder}") from None
    except Exception as error:
        raise BenchError(f"the simulation could not run: {type(error).__name__}: {error}") from None
    return results


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

def read_case(path):
    """One case's result file, checked for its fields."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"result file {path.name} is missing")
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"result file {path.name} can't be read: {error}") from None
    if not isinstance(record, dict):
        raise BenchError(f"result file {path.name} holds no record")
    for key, kind in (("case", str), ("status", str), ("cpu_s", (int, float)), ("misses", list),
                      ("figures", dict), ("details", dict)):
        if not isinstance(record.get(key), kind) or isinstance(record.get(key), bool):
            raise BenchError(f"result file {path.name}: field {key} missing or of the wrong type")
    if record["status"] not in STATUSES:
        raise BenchError(f"result file {path.name}: unknown status {record['status']!r}")
    if record["case"] != path.stem:
        raise BenchError(f"result file {path.name} names case {record['case']!r}")
    return record


def read_xunit(path, cases):
    """Pass or fail of each case from cocotb's own results file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path.name} can't be read: {error}") from None
    outcome = {}
    for element in tree.iter("testcase"):
        name = element.get("name")
        failed = element.find("failure") is not None or element.find("error") is not None
        outcome[name] = "fail" if failed else "pass"
    missing = [name for name in cases if name not in outcome]
    if missing:
        raise BenchError(f"{path.name} lacks cases: {', '.join(missing)}")
    return outcome


def summarise(folder, cases):
    """Figures of the bench from the result files of a run; raises on a
    missing or garbled file and on a case that errored out."""
    folder = Path(folder)
    records = {name: read_case(folder / "results" / f"{name}.json") for name in cases}
    outcome = read_xunit(folder / "results.xml", cases)
    for name, record in records.items():
        if record["status"] == "error":
            raise BenchError(f"case {name} errored out: {record.get('error', 'no message')}")
        if (record["status"] == "pass") != (outcome[name] == "pass"):
            raise BenchError(f"case {name}: result file says {record['status']}, cocotb says {outcome[name]}")
    figures = {"failures": sum(record["status"] == "fail" for record in records.values()),
               "passed": sum(record["status"] == "pass" for record in records.values())}
    if "reset_outputs" in records:
        value = records["reset_outputs"]["figures"].get("reset_unknown_outputs")
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise BenchError("reset_outputs gives no count of unknown outputs")
        figures["reset_unknown_outputs"] = value
    return figures, records


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m wadiq.logic_bench")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--case", action="append", choices=CASES, help="run only this case (repeatable)")
    parser.add_argument("--tables", help="folder of the parameter tables (default: model/tables)")
    options = parser.parse_args(arguments)

    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give one or set SIGNOFF_DIR")
    cases = tuple(options.case) if options.case else CASES

    extra = {"WADIQ_TABLE_DIR": str(Path(options.tables).resolve())} if options.tables else None
    simulate(folder, cases, extra_env=extra)
    figures, records = summarise(folder, cases)
    for name in cases:
        record = records[name]
        words = record["figures"].get("training_words")
        print(f"case {name}: {record['status']}, {record['cpu_s']:.1f} CPU s"
              + (f", trained in {words:.0f} word cycles" if isinstance(words, (int, float)) else "")
              + "".join(f"\n    {miss}" for miss in record["misses"]))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic bench: {usage.ru_utime + usage.ru_stime:.1f} CPU s in all")
    for name in ("failures", "passed", "reset_unknown_outputs"):
        if name in figures:
            print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
