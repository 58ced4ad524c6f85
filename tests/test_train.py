# =============================================================================
# test_train.py  result reading of the training entry point
# =============================================================================

import json

import numpy as np
import pytest

from wadiq import train


def lane(number, failed=None):
    return {"ref_code": 20, "i_code": 100 + number, "q_code": 300 - number, "edge_sel": number % 2,
            "failed_step": failed}


def write(folder, lanes=None, status="pass", trace=True, **details):
    record_details = {"lanes": lanes if lanes is not None else [lane(n) for n in range(16)],
                      "clock_ref_i": 21, "clock_ref_q": 23, "training_words": 5000.0, "released_word": 12.0}
    record_details.update(details)
    record = {"case": "training", "status": status, "cpu_s": 9.5, "misses": [], "details": record_details,
              "figures": {}}
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    (results / "training.json").write_text(json.dumps(record))
    if trace:
        count = 5
        np.savez(results / "training_trace.npz", word_time=np.arange(count, dtype=float),
                 ref_code=np.full((count, 16), 24), i_code=np.full((count, 16), 256),
                 q_code=np.full((count, 16), 256), edge_sel=np.zeros((count, 16)),
                 clock_ref_i=np.full(count, 24), clock_ref_q=np.full(count, 24))


def test_result_is_read_lane_by_lane(tmp_path):
    lanes = [lane(n) for n in range(16)]
    lanes[12] = lane(12, "iq")
    write(tmp_path, lanes)
    result = train.read_result(tmp_path)
    assert result.lanes[3] == {"ref_code": 20, "i_code": 103, "q_code": 297, "edge_sel": 1, "failed_step": None}
    assert result.lanes[12]["failed_step"] == "iq"
    assert (result.clock_ref_i, result.clock_ref_q) == (21, 23)
    assert result.training_words == 5000.0
    assert result.trace["i_code"].shape == (5, 16)


def test_missing_result_fails(tmp_path):
    with pytest.raises(train.TrainingError, match="missing"):
        train.read_result(tmp_path)


def test_garbled_result_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "results" / "training.json").write_text('{"case": "training", "sta')
    with pytest.raises(train.TrainingError):
        train.read_result(tmp_path)


def test_failed_training_fails(tmp_path):
    write(tmp_path, status="fail")
    with pytest.raises(train.TrainingError, match="training fail"):
        train.read_result(tmp_path)


@pytest.mark.parametrize("lanes", [[lane(n) for n in range(15)],
                                   [lane(n) for n in range(15)] + [{"ref_code": 20}],
                                   [lane(n) for n in range(15)] + [dict(lane(15), i_code=512)],
                                   [lane(n) for n in range(15)] + [dict(lane(15), failed_step="late")]])
def test_missing_or_wrong_lane_result_fails(tmp_path, lanes):
    write(tmp_path, lanes)
    with pytest.raises(train.TrainingError):
        train.read_result(tmp_path)


def test_clock_reference_out_of_range_fails(tmp_path):
    write(tmp_path, clock_ref_q=64)
    with pytest.raises(train.TrainingError, match="clock_ref_q"):
        train.read_result(tmp_path)


def test_missing_trace_fails(tmp_path):
    write(tmp_path, trace=False)
    with pytest.raises(train.TrainingError, match="trace"):
        train.read_result(tmp_path)


def test_missing_table_fails_before_simulating(tmp_path):
    with pytest.raises(train.TrainingError, match="missing"):
        train.train(tmp_path / "nokit.json", tmp_path / "run")


def test_per_lane_arguments_are_checked():
    assert train._per_lane("q_skew_s", None) is None
    assert len(train._per_lane("q_skew_s", np.zeros(16))) == 16
    with pytest.raises(ValueError):
        train._per_lane("q_skew_s", np.zeros(15))
    with pytest.raises(ValueError):
        train._per_lane("q_skew_s", [np.nan] * 16)


def test_trace_plot_is_written(tmp_path):
    write(tmp_path)
    result = train.read_result(tmp_path)
    path = tmp_path / "plots" / "trace.png"
    train.plot_trace(result, path, lane=3, title="test")
    assert path.stat().st_size > 1000
