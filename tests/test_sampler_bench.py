# =============================================================================
# test_sampler_bench.py  history and resolve figures of the sampler testbench
# =============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from wadiq.spice import printed_values

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tb_sampler.sp"
STAND_IN = ROOT / "tests" / "cases" / "sampler_stand_in.sp"

# decisions of the history pair, as written in the testbench
SEQUENCE = [("large", 1), ("small", 1), ("small", -1), ("small", -1), ("small", 1), ("small", 1),
            ("large", -1), ("small", -1), ("small", 1), ("small", 1), ("small", -1), ("small", -1),
            ("large", 1), ("small", -1), ("large", -1), ("small", 1)]
LARGE = 0.1


def run_bench(folder, **parameters):
    comments, subcircuit = STAND_IN.read_text().split(".subckt", 1)
    for name, value in parameters.items():
        subcircuit, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", subcircuit, count=1)
        assert count == 1, name
    (folder / "stand_in.sp").write_text(comments + ".subckt" + subcircuit)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    body = BENCH.read_text().split("\n", 1)[1]
    (folder / "deck.sp").write_text("tb_sampler with a stand-in\n.param vdd=1.2\n"
                                    ".include stand_in.sp\n" + body)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return printed_values(result.stdout)


def expected_wrong(amplitude, offset=0.0, pull=0.0, glitch=False, stuck=False):
    """Wrong small decisions of the stand-in, stepped through the sequence."""
    wrong = 0
    state = 1
    for size, sign in SEQUENCE:
        level = sign * (LARGE if size == "large" else amplitude)
        new = 0 if stuck else int(level + offset + pull * (2 * state - 1) > 0)
        if size == "small":
            wrong += int(new != (sign > 0) or (glitch and state == 0))
        state = new
    return wrong


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_right_sampler_gives_no_wrong_decision(tmp_path):
    values = run_bench(tmp_path)
    assert values["history_wrong"] == 0
    assert values["history_wrong_1mv"] == 0
    assert values["history_wrong_500uv"] == 0
    assert values["resolve_1mv_ps"] == pytest.approx(300, abs=4)
    assert values["resolve_500uv_ps"] == pytest.approx(300, abs=4)
    assert values["power_uw"] == pytest.approx(1.2**2 / 12e3 * 1e6, rel=0.01)


@pytest.mark.parametrize("mode", [0, 1])
def test_resolve_takes_the_slower_edge_in_both_orders(tmp_path, mode):
    values = run_bench(tmp_path, early="250p", late="450p", mode=mode)
    assert values["history_wrong"] == 0
    assert values["resolve_1mv_ps"] == pytest.approx(450, abs=4)
    assert values["resolve_500uv_ps"] == pytest.approx(450, abs=4)


@pytest.mark.parametrize("offset", [0.75e-3, -0.75e-3])
def test_offset_fails_the_small_decisions_of_one_sign(tmp_path, offset):
    values = run_bench(tmp_path, offset=offset)
    assert expected_wrong(1e-3, offset=offset) == 0
    assert expected_wrong(0.5e-3, offset=offset) == 6
    assert values["history_wrong_1mv"] == 0
    assert values["history_wrong_500uv"] == 6
    assert values["history_wrong"] == 6


def test_pull_towards_the_last_decision_is_caught(tmp_path):
    values = run_bench(tmp_path, pull=0.75e-3)
    wrong = expected_wrong(0.5e-3, pull=0.75e-3)
    assert wrong > 0
    assert values["history_wrong_1mv"] == 0
    assert values["history_wrong_500uv"] == wrong


def test_second_crossing_counts_as_wrong(tmp_path):
    values = run_bench(tmp_path, glitch=1)
    wrong = expected_wrong(1e-3, glitch=True)
    assert wrong > 0
    assert values["history_wrong_1mv"] == wrong
    assert values["history_wrong_500uv"] == wrong


# -----------------------------------------------------------------------------
# Missing decisions
# -----------------------------------------------------------------------------

def test_stuck_output_fails_and_prints_no_resolve_time(tmp_path):
    values = run_bench(tmp_path, stuck=1)
    assert values["history_wrong_1mv"] == 6
    assert values["history_wrong_500uv"] == 6
    assert values["history_wrong"] == 12
    assert "resolve_1mv_ps" not in values
    assert "resolve_500uv_ps" not in values
