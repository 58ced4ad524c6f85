# =============================================================================
# test_model_clock.py  clock path, retimer window and centring of the model
# =============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import centring, clock, retimer, rx
from model.channel import lane_responses
from model.parameters import validate
from model.port import PERIOD, UI

CASE = Path(__file__).parent / "cases" / "model_table_typical.json"


@pytest.fixture(scope="module")
def data():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def table(data):
    return validate(data)


@pytest.fixture(scope="module")
def front(table):
    return rx.sampler_input(table, lane_responses(table))


# -----------------------------------------------------------------------------
# Delay line and clock lane
# -----------------------------------------------------------------------------

def test_delay_table_with_a_known_slope(data):
    changed = copy.deepcopy(data)
    slope = 3.1e-12
    changed["delay_line"]["knot_delays_s"] = [slope * code for code in changed["delay_line"]["knot_codes"]]
    table = validate(changed)
    codes = np.arange(512)
    assert np.allclose(clock.code_delay(table, codes), slope * codes, rtol=0, atol=1e-18)
    phases, rxclk = clock.sampling_phases(table, codes, 511 - codes, 24, 24)
    assert np.allclose(np.diff(phases[:, 0]), slope)
    assert np.allclose(np.diff(phases[:, 2]), slope)
    assert np.allclose(np.diff(phases[:, 1]), -slope)
    assert np.ptp(rxclk) == 0.0
    assert clock.line_range(table) == pytest.approx(511 * slope)


def test_delay_grows_faster_with_the_code(data):
    """A step that grows with the code is followed through the knots,
    monotonic between them, though the bits' own weights would not add up."""
    changed = copy.deepcopy(data)
    knots = np.array(changed["delay_line"]["knot_codes"])
    curve = lambda code: 2.0e-12 * code + 1.4e-16 * code ** 2
    changed["delay_line"]["knot_delays_s"] = [float(curve(code)) for code in knots]
    table = validate(changed)
    codes = np.arange(512)
    delay = clock.code_delay(table, codes)
    assert np.allclose(delay[knots], curve(knots), rtol=0, atol=1e-18)
    assert np.all(np.diff(delay) > 0)
    assert np.max(np.abs(delay - curve(codes))) < 1.5e-12
    assert delay[511] - delay[510] > delay[1] - delay[0]


def test_quadrature_at_equal_codes(table):
    phases, _ = clock.sampling_phases(table, 100, 100, 24, 24)
    steps = np.diff(phases)
    offsets = table.phase_buffer.offsets_s
    assert steps[0] == pytest.approx(UI + offsets[1] - offsets[0], abs=1e-15)
    duty = table.tx.clock_duty_s + table.clock_lane.pad_to_ck_fall_s - table.clock_lane.pad_to_ck_rise_s
    assert phases[2] - phases[0] == pytest.approx(2 * UI + duty + offsets[2] - offsets[0], abs=1e-15)


def test_duty_follows_the_clock_reference(table):
    per_code = table.clock_lane.duty_per_code_s
    low, _ = clock.sampling_phases(table, 0, 0, 20, 20)
    high, _ = clock.sampling_phases(table, 0, 0, 30, 30)
    change = (high[2] - high[0]) - (low[2] - low[0])
    assert change == pytest.approx(10 * per_code, rel=1e-9)
    assert high[0] - low[0] == pytest.approx(-5 * per_code, rel=1e-9)


def test_clock_runs_only_inside_its_swing(table):
    low, high = table.clock_lane.running_codes
    assert clock.running(table, low) and clock.running(table, high)
    assert not clock.running(table, low - 1) and not clock.running(table, high + 1)


def test_drift_scales_the_clock_path(table):
    slow, _ = clock.sampling_phases(table, 200, 200, 24, 24, vdd=1.14, temp=125.0)
    here, _ = clock.sampling_phases(table, 200, 200, 24, 24)
    factor, _ = clock.drift_factors(table, 1.14, 125.0)
    path = (table.clock_lane.pad_to_ck_rise_s + table.delay_line.base_s + clock.code_delay(table, 200))
    assert factor == pytest.approx(1 + 0.06 * 1.2 + 100 * 1.3e-3)
    assert slow[0] - here[0] == pytest.approx((factor - 1) * path, rel=1e-9)


# -----------------------------------------------------------------------------
# Retimer
# -----------------------------------------------------------------------------

def test_rule_and_windows(table):
    assert retimer.select(table, 549e-12) == 0 and retimer.select(table, 551e-12) == 1
    assert retimer.select(table, 1329e-12) == 1 and retimer.select(table, 1331e-12) == 0
    assert retimer.select(table, 551e-12 + PERIOD) == 1
    # the rule's choice is always inside its own window, with the margin to spare
    for offset in np.linspace(0, PERIOD, 200, endpoint=False):
        chosen = retimer.select(table, offset)
        lag, valid = retimer.hand_off(table, offset, chosen)
        lower, upper = retimer.window(table, chosen)
        assert valid and lower + 200e-12 <= lag < upper - 200e-12 + 1e-15
    # the other choice fails somewhere on each side
    assert not retimer.hand_off(table, 940e-12, 0)[1]
    assert not retimer.hand_off(table, 100e-12, 1)[1]


# -----------------------------------------------------------------------------
# Centring
# -----------------------------------------------------------------------------

def test_centred_lane_sits_in_the_middle_of_the_eye(table, front):
    codes = centring.centre(table, front)
    threshold = float(rx.reference(table, codes.ref_code))
    assert abs(threshold - centring.steady_one(front) / 2) <= 0.006
    at = centring.instants(table, front, codes.i_code, codes.q_code, codes.clock_ref_i, codes.clock_ref_q)
    late = np.mod(at - centring.crossing_s(front, threshold), UI) - UI / 2
    assert np.all(np.abs(late) < 12e-12)
    assert 100 < codes.i_code < 412


def test_reference_shift_leaves_the_iq_difference(table, front):
    """A 10 mV reference error moves the I-Q code difference of the
    calibration by less than one step; a calibration on one rising and one
    falling flip would move it by more."""
    codes = centring.centre(table, front)
    threshold = float(rx.reference(table, codes.ref_code))
    base = centring.iq_calibration(table, front, threshold, codes.clock_ref_i, codes.clock_ref_q)
    shifted = centring.iq_calibration(table, front, threshold, codes.clock_ref_i, codes.clock_ref_q,
                                      reference_shift=0.010)
    assert abs((shifted[1] - shifted[0]) - (base[1] - base[0])) < 1.0

    all_codes = np.arange(512)
    at = centring.instants(table, front, all_codes, all_codes, codes.clock_ref_i, codes.clock_ref_q)

    def windows(sampler, position, shift):
        pattern = np.roll(centring.MARKER, position)
        return centring.marker_flips(centring.pattern_line(front, pattern, at[:, sampler]), threshold + shift)

    position = next(position for position in range(4)
                    if all(windows(0, position, shift) and windows(1, position + 1, shift)
                           for shift in (0.0, 0.010)))

    def single_flip_difference(shift):
        rise = windows(0, position, shift)[0][0]
        fall = windows(1, position + 1, shift)[0][1]
        return fall - rise

    assert abs(single_flip_difference(0.010) - single_flip_difference(0.0)) > 1.0


def test_duty_trim_keeps_the_pair_with_the_least_difference(data):
    """Unequal clock lanes: each lane's nearest code alone would leave the
    two residuals on opposite sides; the joint choice keeps |dQ - dI| small."""
    changed = copy.deepcopy(data)
    changed["phase_buffer"]["offsets_s"] = [0.0, 0.0, 0.0, 5e-12]
    table = validate(changed)
    clock_ref_i, clock_ref_q = centring.duty_codes(table)
    low, high = table.clock_lane.running_codes
    codes = np.arange(low, high + 1)
    phases, _ = clock.sampling_phases(table, 0, 0, codes, codes)
    residual_i = phases[:, 2] - phases[:, 0] - 2 * UI
    residual_q = phases[:, 3] - phases[:, 1] - 2 * UI
    chosen = abs(residual_q[clock_ref_q - low] - residual_i[clock_ref_i - low])
    for first in range(len(codes) - 1):
        if np.sign(residual_i[first]) != np.sign(residual_i[first + 1]):
            candidates_i = (first, first + 1)
    for first in range(len(codes) - 1):
        if np.sign(residual_q[first]) != np.sign(residual_q[first + 1]):
            candidates_q = (first, first + 1)
    assert clock_ref_i - low in candidates_i and clock_ref_q - low in candidates_q
    assert chosen == min(abs(residual_q[b] - residual_i[a]) for a in candidates_i for b in candidates_q)
    assert chosen < abs(table.clock_lane.duty_per_code_s) / 2 + 1e-15
