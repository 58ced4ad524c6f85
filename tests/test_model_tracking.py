# =============================================================================
# test_model_tracking.py  tracking loop of the model through a ramp
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import centring, rx, tracking
from model.channel import lane_responses
from model.parameters import load
from model.port import UI

CASE = Path(__file__).parent / "cases" / "model_table_typical.json"


@pytest.fixture(scope="module")
def table():
    return load(CASE)


@pytest.fixture(scope="module")
def front(table):
    return rx.sampler_input(table, lane_responses(table))


def test_constants_come_from_the_logic(tmp_path):
    constants = tracking.logic_constants()
    assert tracking.FRACTION == 2 ** constants["UI_FRACTION_BITS"]
    assert tracking.SEARCH_CODES == constants["TRACK_SEARCH_CODES"]
    with pytest.raises(ValueError, match="missing"):
        tracking.logic_constants(tmp_path / "none.sv")
    partial = tmp_path / "partial.sv"
    partial.write_text("localparam int TRACK_INTERVAL = 4096;\n")
    with pytest.raises(ValueError, match="TRACK_SEARCH_CODES"):
        tracking.logic_constants(partial)


def test_ramp_shape():
    vdd, temp = tracking.ramp((1.26, -40.0), (1.14, 125.0), 10)
    assert vdd.size == 21 and vdd[0] == vdd[-1] == 1.26 and vdd[10] == 1.14
    assert temp[10] == 125.0 and temp[5] == pytest.approx(42.5)


@pytest.fixture(scope="module")
def twin(table, front):
    codes = centring.centre(table, front)
    return tracking.Twin(table, front, codes)


def test_centre_code_truncates():
    assert tracking.FRACTION == 256
    assert tracking.centre_code(100, 300, 128) == 200
    assert tracking.centre_code(100, 301, 128) == 200
    assert tracking.centre_code(100, 303, 133) == 205       # 133 x 203 / 256 = 105.46
    assert tracking.centre_code(300, 500, -128) == 200


def test_edge_search():
    """On a lane whose falling clock edges sit exactly two UI after the rising
    ones, both samplers of a line share their windows' edges."""
    import copy
    import json

    from model.parameters import validate

    data = copy.deepcopy(json.loads(CASE.read_text()))
    data["tx"]["clock_duty_s"] = 0.0
    data["clock_lane"]["pad_to_ck_fall_s"] = data["clock_lane"]["pad_to_ck_rise_s"]
    data["phase_buffer"]["offsets_s"] = [0.0, 0.0, 0.0, 0.0]
    table = validate(data)
    front = rx.sampler_input(table, lane_responses(table))
    twin = tracking.Twin(table, front, centring.centre(table, front))
    vdd, temp = table.corner.vdd, table.corner.temp
    lane = twin.start(vdd, temp)
    edge = lane.low_i
    assert edge in twin.left_edges(0, vdd, temp)
    for miss in (-2, -1, 0, 3):
        assert twin.find(lane, 0, edge + miss, "LOW", vdd, temp) == (edge, True, False)
    # too far above: the estimate moves four codes toward the edge
    assert twin.find(lane, 0, edge + 6, "LOW", vdd, temp) == (edge + 2, False, False)
    # HIGH flags the whole window below the upper edge, so a search from
    # inside it climbs
    high = lane.high_i
    assert twin.find(lane, 0, high - 4, "HIGH", vdd, temp) == (high, True, False)
    assert twin.find(lane, 0, high + 2, "HIGH", vdd, temp) == (high, True, False)
    # a search that could step past a code end fails the lane
    assert twin.find(lane, 0, 3, "LOW", vdd, temp)[2] and twin.find(lane, 0, 508, "HIGH", vdd, temp)[2]
    assert not twin.find(lane, 0, SEARCH_SAFE, "LOW", vdd, temp)[2]


def test_low_and_high_are_steps_at_the_edges(table, twin):
    """The typical lane's two I samplers err on codes a few apart, so ERR
    shows a clean code between their error zones, where one sampler already
    reads the next bit. LOW and HIGH flag it: each is one clean run, LOW
    from the lower edge through the code and HIGH from the upper edge."""
    vdd, temp = table.corner.vdd, table.corner.temp
    lane = twin.start(vdd, temp)
    codes = np.arange(512)
    for line in (0, 1):
        code, low, high, _ = lane.line(line)
        for kind, first in (("LOW", low), ("HIGH", high)):
            clean = ~twin.flagged(lane, line, codes, kind, vdd, temp)
            runs = np.flatnonzero(np.diff(np.concatenate([[0], clean.astype(int), [0]]))).reshape(-1, 2)
            assert runs.shape == (1, 2) and runs[0, 0] == first
            assert clean[code] == (kind == "LOW")
        assert not np.any(twin.flagged(lane, line, codes, "ERR", vdd, temp)
                          & ~twin.flagged(lane, line, codes, "LOW", vdd, temp))
    spurious = [edge for edge in twin.left_edges(0, vdd, temp) if lane.i_code < edge < lane.high_i]
    assert spurious, "the case no longer has a split error zone at the I line's upper edge"
    for edge in spurious:
        assert twin.flagged(lane, 0, [edge], "HIGH", vdd, temp)[0]
        assert twin.find(lane, 0, edge, "HIGH", vdd, temp) == (lane.high_i, True, False)


SEARCH_SAFE = tracking.SEARCH_CODES + 1


def test_deskew_keeps_two_edges_and_an_offset(table, twin):
    vdd, temp = table.corner.vdd, table.corner.temp
    lane = twin.start(vdd, temp)
    for line in (0, 1):
        code, low, high, offset = lane.line(line)
        assert low <= code < high
        assert 0.9 * centring.codes_per_ui(table) < high - low < 1.1 * centring.codes_per_ui(table)
        assert tracking.centre_code(low, high, offset) == code


def test_burst_steps_toward_the_centre(table, twin):
    vdd, temp = table.corner.vdd, table.corner.temp
    lane = twin.start(vdd, temp)
    centred = lane.i_code
    lane.i_code = centred + 3
    twin.burst(lane, 0, vdd, temp, 0)
    assert lane.i_code == centred + 2 and lane.failed is None and not lane.lost
    lane.i_code = centred - 3
    twin.burst(lane, 0, vdd, temp, 1)
    assert lane.i_code == centred - 2 and not lane.lost
    assert lane.q_code == twin.codes.q_code


def test_jump_moves_both_lines_one_ui(table, front):
    vdd, temp = tracking.FAST_END
    phase = tracking.end_phase(table, front, 0.0, tracking.FAST_END, "low")
    twin = tracking.Twin(table, front, centring.centre(table, front, 0.0, vdd, temp, phase), 0.0, phase)
    lane = twin.start(vdd, temp)
    i_before, q_before = lane.line(0), lane.line(1)
    twin.jump(lane, 0, +1, vdd, temp, 0)
    edges = twin.left_edges(0, vdd, temp)
    code, low, high, offset = lane.line(0)
    assert lane.failed is None
    assert low == i_before[2] and high in edges and low < high
    assert lane.low_q == q_before[2] and lane.unsure == [0, 1] and lane.jumps_up == 1

    # the codes keep their windows until the next burst moves them
    assert (lane.i_code, lane.q_code) == (i_before[0], q_before[0])
    twin.move_codes(lane, vdd, temp)
    assert lane.i_code == tracking.centre_code(low, high, offset) and lane.i_code > i_before[0]
    assert lane.q_code > q_before[0] and lane.edge_sel == twin.rule_edge_sel(lane, vdd, temp)

    # a burst that finds a kept edge within the search's reach of code 0
    # marks the lane; the next burst is its jump, and the next on each line
    # moves the codes and settles that line's guessed far edge
    lane = twin.start(vdd, temp)
    lane.low_q = tracking.SEARCH_CODES
    twin.burst(lane, 0, vdd, temp, 0)
    assert lane.mark == 1 and lane.jumps_up == 0
    lane = twin.start(vdd, temp)
    lane.mark = 1
    twin.burst(lane, 1, vdd, temp, 1)
    assert lane.mark == 0 and lane.jumps_up == 1 and lane.i_code == i_before[0]
    assert lane.unsure == [1, 0]
    code, low, high, offset = lane.line(0)
    twin.burst(lane, 0, vdd, temp, 2)
    assert lane.unsure == [0, 0] and abs(lane.high_i - high) <= tracking.JUMP_REACH
    assert lane.high_i in twin.left_edges(0, vdd, temp)
    assert abs(lane.i_code - tracking.centre_code(low, high, offset)) <= tracking.STEP_CODES
    assert lane.i_code > i_before[0] and lane.q_code > q_before[0]


def test_small_drift_is_tracked(table, front):
    """A ramp of 10 mV and 10 K from the table's corner moves the clock path
    by about 30 ps; tracking holds each sampler within a few codes of where
    deskew put it."""
    corner = (table.corner.vdd, table.corner.temp)
    result = tracking.run_ramp(table, front, corner, (corner[0] - 0.01, corner[1] + 10.0), bursts=200)
    assert result.failed_burst is None and result.lost_edges == 0
    assert result.jumps_up == result.jumps_down == 0
    start = np.abs(result.trace["skew"][0]).max()
    drift = np.abs(result.trace["frozen"] - result.trace["frozen"][0]).max()
    assert drift > 20e-12
    assert np.abs(result.trace["skew"]).max() < start + 6e-12


def test_ramp_runs_to_the_end_and_reports(table, front):
    result = tracking.run_ramp(table, front, tracking.FAST_END, tracking.SLOW_END, "low", 0.2 * UI,
                               bursts=200)
    assert result.trace["i_code"].size == 401
    assert result.failed_burst is None or 0 <= result.failed_burst <= 400
    assert result.tracked_ps <= UI * 1e12 / 2 + 1e-9
    assert result.jumps_up >= 0 and result.jumps_down >= 0


def test_frozen_codes_drift_with_the_clock_path(table, front):
    result = tracking.run_ramp(table, front, tracking.FAST_END, tracking.SLOW_END, "low", bursts=100)
    frozen = result.trace["frozen"][:, 0]
    middle = frozen.size // 2
    assert frozen[middle] - frozen[0] > 100e-12
    assert abs(frozen[-1] - frozen[0]) < 1e-15


def test_closed_eye_fails_the_lane_without_stopping(table):
    """rx_amp's load ten times too large: no error-free window at deskew."""
    import copy
    import json

    from model.parameters import validate

    data = json.loads(CASE.read_text())
    faulty = copy.deepcopy(data)
    faulty["rx_amp"]["poles_hz"] = [pole / 10 for pole in data["rx_amp"]["poles_hz"]]
    table = validate(faulty)
    front = rx.sampler_input(table, lane_responses(table))
    result = tracking.run_ramp(table, front, tracking.FAST_END, tracking.SLOW_END, "low", bursts=20)
    assert result.failed_burst == 0
    assert result.tracked_ps == pytest.approx(UI / 2 * 1e12)


def test_ramp_tracks_through_a_jump_each_way(table, front):
    for start, stop, end in ((tracking.FAST_END, tracking.SLOW_END, "low"),
                             (tracking.SLOW_END, tracking.FAST_END, "high")):
        result = tracking.run_ramp(table, front, start, stop, end, bursts=800)
        assert result.failed_burst is None and result.handoff_errors == 0
        assert result.jumps_up >= 1 if end == "low" else result.jumps_down >= 1
        assert result.tracked_ps < 20
