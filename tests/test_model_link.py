# =============================================================================
# test_model_link.py  bit-level link of the model
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import centring, clock
from model.link import ClockStopped, Controls, Link
from model.parameters import load
from model.port import UI
from wadiq.prbs import prbs7

CASE = Path(__file__).parent / "cases" / "model_table_typical.json"
LANES = 16


@pytest.fixture(scope="module")
def table():
    return load(CASE)


@pytest.fixture(scope="module")
def centred(table):
    link = Link(table)
    return centring.centre(table, link.front)


def controls_for(codes, **changes):
    controls = Controls()
    controls.ref_code[:] = codes.ref_code
    controls.i_code[:] = codes.i_code
    controls.q_code[:] = codes.q_code
    controls.edge_sel[:] = codes.edge_sel
    controls.clock_ref_i = codes.clock_ref_i
    controls.clock_ref_q = codes.clock_ref_q
    for name, value in changes.items():
        setattr(controls, name, value)
    return controls


def stream(count, seeds=range(1, LANES + 1)):
    return np.stack([prbs7(8 * count, seed=seed) for seed in seeds])


def run(link, controls, bits):
    sent = np.packbits(bits.reshape(LANES, -1, 8), axis=2, bitorder="little")[:, :, 0]
    received = []
    for column in range(sent.shape[1]):
        link.send(sent[:, column])
        received.append(link.receive(controls))
    return np.unpackbits(np.array(received).T[:, :, None], axis=2, bitorder="little").reshape(LANES, -1)


def latency(sent, received, skip=64):
    """Latency with the fewest errors, and those errors."""
    best = None
    for shift in range(48):
        errors = np.count_nonzero(received[skip + shift:] != sent[skip:received.size - shift])
        if best is None or errors < best[1]:
            best = (shift, errors)
    return best


# -----------------------------------------------------------------------------
# Superposition
# -----------------------------------------------------------------------------

def test_one_bit_reaches_its_lane_and_both_neighbours(table, centred):
    link = Link(table)
    controls = controls_for(centred)
    marked = 8 * 6 + 3
    seen = []
    for byte in range(16):
        values = np.zeros(LANES, dtype=np.uint8)
        if byte == marked // 8:
            values[7] = 1 << (marked % 8)
        link.send(values)
        line = link.line_at_samplers(controls)
        at = link.instants_s + byte * 8 * UI - marked * UI
        expected_own = np.interp(at[7], link.front.time, link.front.pulse, 0.0, 0.0)
        late = at - link.lane_skew_s[7]
        expected_left = np.interp(late[6], link.front.time, link.front.neighbours[1], 0.0, 0.0)
        expected_right = np.interp(late[8], link.front.time, link.front.neighbours[0], 0.0, 0.0)
        assert np.allclose(line[7], expected_own, atol=5e-5)
        assert np.allclose(line[6], expected_left, atol=5e-5)
        assert np.allclose(line[8], expected_right, atol=5e-5)
        assert np.all(line[:6] == 0) and np.all(line[9:] == 0)
        seen.append(line[7].max())
        link.received += 1
    assert max(seen) > 0.35


# -----------------------------------------------------------------------------
# Traffic
# -----------------------------------------------------------------------------

def test_prbs_is_error_free_at_the_centred_codes(table, centred):
    bits = stream(300)
    received = run(Link(table), controls_for(centred), bits)
    results = [latency(bits[lane], received[lane]) for lane in range(LANES)]
    assert all(errors == 0 for _, errors in results)
    assert len({shift for shift, _ in results}) <= 2


def test_one_ui_of_code_rotates_by_one_bit(table, centred):
    bits = stream(200)
    per_ui = int(round(centring.codes_per_ui(table)))
    here = latency(bits[7], run(Link(table), controls_for(centred), bits)[7])
    later = controls_for(centred)
    later.i_code[:] += per_ui
    later.q_code[:] += per_ui
    later_link = Link(table)
    moved = latency(bits[7], run(later_link, later, bits)[7])
    assert here[1] == 0 and moved[1] == 0
    assert moved[0] == here[0] - 1


def test_reference_outside_the_levels(table, centred):
    bits = stream(100)
    high = run(Link(table), controls_for(centred, ref_code=np.full(LANES, 63)), bits)
    assert not high[:, 64:].any()
    middle = run(Link(table), controls_for(centred), bits)
    assert 0.4 < middle[:, 64:].mean() < 0.6


def test_wrong_edge_sel_garbles_bytes(table, centred):
    bits = stream(100)
    wrong = controls_for(centred)
    wrong.edge_sel[:] = 1 - centred.edge_sel
    link = Link(table)
    received = run(link, wrong, bits)
    assert not link.valid.any()
    for lane in range(LANES):
        assert latency(bits[lane], received[lane])[1] > 100


def test_clocks_outside_their_swing(table, centred):
    low, high = table.clock_lane.running_codes
    link = Link(table)
    assert link.clock_running(24, 24)
    assert not link.clock_running(low - 1, 24)
    assert not link.clock_running(24, high + 1)
    link.send(np.zeros(LANES, dtype=np.uint8))
    with pytest.raises(ClockStopped):
        link.receive(controls_for(centred, clock_ref_i=high + 1))

    # without Q, samplers 1 and 3 keep their last decision
    bits = np.ones((LANES, 8 * 40), dtype=np.uint8)
    link = Link(table)
    run(link, controls_for(centred), bits)
    zeros = np.zeros((LANES, 8 * 40), dtype=np.uint8)
    received = run(link, controls_for(centred, clock_ref_q=high + 1), zeros)
    assert np.all(received[:, -64:].reshape(LANES, -1, 4)[:, :, [1, 3]] == 1)
    assert not received[:, -64:].reshape(LANES, -1, 4)[:, :, [0, 2]].any()


def test_order_and_inputs_are_checked(table, centred):
    link = Link(table)
    controls = controls_for(centred)
    with pytest.raises(ValueError, match="ahead of send"):
        link.receive(controls)
    with pytest.raises(ValueError, match="tx_bytes"):
        link.send(np.zeros(LANES - 1, dtype=np.uint8))
    with pytest.raises(ValueError, match="tx_bytes"):
        link.send(np.full(LANES, 256))
    link.send(np.zeros(LANES, dtype=np.uint8))
    with pytest.raises(ValueError, match="i_code"):
        link.receive(controls_for(centred, i_code=np.full(LANES, 512)))
    with pytest.raises(ValueError, match="ref_code"):
        link.receive(controls_for(centred, ref_code=np.full(LANES, 2.5)))
    with pytest.raises(ValueError, match="clock_ref_q"):
        link.receive(controls_for(centred, clock_ref_q=-1))
    with pytest.raises(ValueError, match="edge_sel missing"):
        link.receive({"ref_code": controls.ref_code, "i_code": controls.i_code, "q_code": controls.q_code})
    with pytest.raises(ValueError, match="vdd"):
        link.set_environment(2.0, 25.0)
    with pytest.raises(ValueError, match="lane_skew_s"):
        Link(table, lane_skew_s=np.zeros(3))


def test_skews_and_seeds(table):
    first = Link(table, seed=1)
    again = Link(table, seed=1)
    other = Link(table, seed=2)
    assert np.array_equal(first.lane_skew_s, again.lane_skew_s)
    assert np.array_equal(first.offsets_v, again.offsets_v)
    assert not np.array_equal(first.offsets_v, other.offsets_v)
    assert first.lane_skew_s[7] == 0 and np.all(np.abs(first.lane_skew_s) <= 20e-12)
    assert 4e-3 < np.std(first.offsets_v) < 13e-3


def test_late_q_moves_samplers_1_and_3(table, centred):
    link = Link(table, q_skew_s=np.where(np.arange(LANES) == 12, 1.5 * UI, 0.0))
    link.send(np.zeros(LANES, dtype=np.uint8))
    link.receive(controls_for(centred))
    moved = link.instants_s[12] - link.instants_s[11] + (link.lane_skew_s[12] - link.lane_skew_s[11]) * 0
    assert np.allclose(moved[[1, 3, 5, 7]], 1.5 * UI)
    assert np.allclose(moved[[0, 2, 4, 6]], 0.0)


def test_supply_ramp_moves_the_sampling_point(table, centred):
    link = Link(table)
    link.send(np.zeros(LANES, dtype=np.uint8))
    link.receive(controls_for(centred))
    here = link.instants_s.copy()
    link.set_environment(1.14, 125.0)
    link.send(np.zeros(LANES, dtype=np.uint8))
    link.receive(controls_for(centred))
    factor, _ = clock.drift_factors(table, 1.14, 125.0)
    assert np.all(link.instants_s[:, 4:] - here[:, 4:] > 0)
    assert factor > 1.2


# -----------------------------------------------------------------------------
# Batches and moving skews
# -----------------------------------------------------------------------------

def test_batches_equal_single_calls(table, centred):
    bits = stream(700)
    sent = np.packbits(bits.reshape(LANES, -1, 8), axis=2, bitorder="little")[:, :, 0].T
    wrong = controls_for(centred)
    wrong.edge_sel[::3] = 1 - centred.edge_sel
    single, batched = Link(table, seed=5), Link(table, seed=5)
    one, many = [], []
    for start in range(0, 696, 8):
        controls = wrong if start % 48 == 0 else controls_for(centred)
        for row in sent[start:start + 8]:
            single.send(row)
            one.append(single.receive(controls))
        batched.send_many(sent[start:start + 8])
        many.append(batched.receive_many(controls, 8))
    assert np.array_equal(np.array(one), np.concatenate(many))
    assert single.received == batched.received == 696


def test_batches_are_checked(table, centred):
    link = Link(table)
    link.send_many(np.zeros((4, LANES), dtype=np.uint8))
    with pytest.raises(ValueError, match="ahead of send"):
        link.receive_many(controls_for(centred), 5)
    with pytest.raises(ValueError, match="count"):
        link.receive_many(controls_for(centred), 0)
    with pytest.raises(ValueError, match="count x"):
        link.send_many(np.zeros((4, LANES - 1), dtype=np.uint8))


def test_skews_move_during_a_run(table, centred):
    link = Link(table, skew_bound_s=UI)
    link.send(np.zeros(LANES, dtype=np.uint8))
    link.receive(controls_for(centred))
    before = link.instants_s.copy()
    link.set_skews(phase_s=30e-12)
    link.send(np.zeros(LANES, dtype=np.uint8))
    link.receive(controls_for(centred))
    assert np.allclose(link.instants_s - before, 30e-12)
    with pytest.raises(ValueError, match="skew_bound_s"):
        link.set_skews(phase_s=1.1 * UI)
    with pytest.raises(ValueError, match="skew_bound_s"):
        link.set_skews(lane_skew_s=np.full(LANES, -1.1 * UI))

    # a lane whose data comes 0.3 UI late still carries error-free traffic
    bits = stream(120)
    skewed = Link(table, skew_bound_s=UI)
    skewed.set_skews(lane_skew_s=np.where(np.arange(LANES) == 3, 0.3 * UI, 0.0))
    received = run(skewed, controls_for(centred), bits)
    assert latency(bits[3], received[3])[1] == 0


def test_front_end_is_kept_per_table(table):
    first = Link(table).front
    assert Link(table).front is first


def test_long_runs_keep_their_history(table, centred):
    """Past the point where old history is dropped the traffic stays exact."""
    count = 5000
    bits = stream(count)
    sent = np.packbits(bits.reshape(LANES, -1, 8), axis=2, bitorder="little")[:, :, 0].T
    link = Link(table)
    received = []
    for start in range(0, count, 40):
        link.send_many(sent[start:start + 40])
        received.append(link.receive_many(controls_for(centred), 40))
    received = np.unpackbits(np.concatenate(received).T[:, :, None], axis=2, bitorder="little")
    received = received.reshape(LANES, -1)
    assert all(latency(bits[lane], received[lane])[1] == 0 for lane in (0, 7, 15))


def test_open_window_moves_with_the_codes(table, centred):
    link = Link(table)
    early, late = link.open_window(controls_for(centred))
    assert np.all(early[7] > 0.4 * UI) and np.all(late[7] > 0.4 * UI)
    assert np.all(early[7] + late[7] < UI)
    step = float(clock.code_delay(table, 20) - clock.code_delay(table, 0))
    later = controls_for(centred)
    later.i_code[:] += 20
    later.q_code[:] += 20
    moved_early, moved_late = link.open_window(later)
    assert np.allclose(moved_early[7] - early[7], step, atol=1e-12)
    assert np.allclose(moved_late[7] - late[7], -step, atol=1e-12)
    shut_early, shut_late = link.open_window(controls_for(centred, ref_code=np.full(LANES, 63)))
    assert np.all(shut_early == -UI) and np.all(shut_late == -UI)


def test_open_window_of_a_sampler_past_the_edge(table, centred):
    """Sampler 0 moved 0.75 UI late reads the next bit, a quarter UI
    before that bit's middle."""
    link = Link(table)
    per_ui = centring.codes_per_ui(table)
    early, late = link.open_window(controls_for(centred))
    beyond = controls_for(centred)
    beyond.i_code[:] += int(round(0.75 * per_ui))
    moved_early, moved_late = link.open_window(beyond)
    shift = float(clock.code_delay(table, centred.i_code + int(round(0.75 * per_ui)))
                  - clock.code_delay(table, centred.i_code))
    # now in the next bit, 0.25 UI before its middle
    assert moved_late[7, 0] == pytest.approx(late[7, 0] + UI - shift, abs=3e-12)
    assert moved_early[7, 0] == pytest.approx(early[7, 0] - UI + shift, abs=3e-12)
