# =============================================================================
# rtl_sim.py  Icarus builds and cocotb runs for the logic tests
# =============================================================================

from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "rtl_sim"


def sources(*extra):
    """Packages first, then every other RTL file and the test's wrappers."""
    files = [RTL / "wadiq_pkg.sv", RTL / "wadiq_microcode_pkg.sv"]
    files += sorted(path for path in RTL.glob("*.sv") if not path.name.endswith("_pkg.sv"))
    return files + [HERE / name for name in extra]


def run(toplevel, module, name, parameters=None, extra=()):
    """Build toplevel and run the cocotb tests in module; fails unless every
    test ran and passed."""
    build = BUILD / name
    # a failed build must not leave the last good one to run
    for stale in build.glob("*.vvp"):
        stale.unlink()
    runner = get_runner("icarus")
    runner.build(sources=sources(*extra), hdl_toplevel=toplevel, build_dir=build,
                 parameters=parameters or {}, build_args=["-g2012"], timescale=("1ps", "1ps"),
                 always=True, log_file=build / "build.log")
    results = runner.test(hdl_toplevel=toplevel, test_module=module, build_dir=build, test_dir=build,
                          extra_env={"PYTHONPATH": f"{HERE}:{ROOT}"}, log_file=build / "test.log")
    total, failed = get_results(results)
    assert total > 0, f"{name}: no cocotb test ran (see {build / 'test.log'})"
    assert failed == 0, f"{name}: {failed} of {total} cocotb tests failed (see {build / 'test.log'})"
