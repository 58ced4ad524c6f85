# =============================================================================
# test_model_bench.py  model command bench: reports and failures
# =============================================================================

import json
from pathlib import Path
from types import SimpleNamespace

from wadiq import model_bench

CASE = Path(__file__).parent / "cases" / "model_table_typical.json"


def result(up=0, down=0, lost=0, wrong=0, failed=None):
    return SimpleNamespace(jumps_up=up, jumps_down=down, lost_edges=lost, handoff_errors=wrong,
                           failed_burst=failed)


def test_ramp_failures_are_named():
    assert model_bench.ramp_failures({"a": result(up=1), "b": result(down=2)}) == []
    assert model_bench.ramp_failures({"a": result(up=1)}) == ["no downward jump in any ramp"]
    assert model_bench.ramp_failures({"a": result(down=1)}) == ["no upward jump in any ramp"]
    problems = model_bench.ramp_failures({"a": result(up=1, down=1, lost=3, wrong=1, failed=40)})
    assert any("lost" in problem for problem in problems)
    assert any("rx_retimer" in problem for problem in problems)
    assert any("fails the lane" in problem for problem in problems)


def test_missing_and_garbled_tables_fail(tmp_path, capsys):
    assert model_bench.main(["--table", str(tmp_path / "none.json")]) == 1
    assert "no such table" in capsys.readouterr().err
    broken = json.loads(CASE.read_text())
    del broken["delay_line"]["base_s"]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    assert model_bench.main(["--table", str(path)]) == 1
    assert "delay_line.base_s" in capsys.readouterr().err


def test_outside_signoff_without_a_table_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert model_bench.main([]) == 1
    assert "model_bench:" in capsys.readouterr().err


def test_worst_neighbour_lag_is_taken_in_both_orders(monkeypatch):
    for values in ((0.30, 0.25, 0.28), (0.25, 0.30, 0.35)):
        by_lag = dict(zip(model_bench.NEIGHBOUR_LAGS, values))
        monkeypatch.setattr(model_bench.eye, "sampler_margins",
                            lambda table, front, codes, neighbour_lags: SimpleNamespace(
                                worst_ui=by_lag[neighbour_lags[0]]))
        lag, margins = model_bench.bathtub_figures(None, None, None)
        assert margins.worst_ui == min(values)
        assert by_lag[lag] == min(values)
