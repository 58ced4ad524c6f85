# =============================================================================
# test_model_eye.py  statistical eye and bathtub of the model
# =============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from model import centring, eye, rx
from model.channel import lane_responses
from model.parameters import validate
from model.port import UI

CASE = Path(__file__).parent / "cases" / "model_table_typical.json"

AMPLITUDE = 0.4
EDGE = 100e-12
SLOPE = AMPLITUDE / EDGE           # 4 mV/ps
NOISE = 8e-3                       # 2 ps at the slope


@pytest.fixture(scope="module")
def trapezoid():
    """One-UI pulse with linear 0-100 % edges of EDGE centred on 0 and one UI."""
    time = np.arange(-4 * UI, 8 * UI, UI / 512)
    pulse = AMPLITUDE * np.clip((time + EDGE / 2) / EDGE, 0, 1) * np.clip((UI - time + EDGE / 2) / EDGE, 0, 1)
    return time, pulse


# -----------------------------------------------------------------------------
# Pieces
# -----------------------------------------------------------------------------

def test_cursors_of_a_known_pulse(trapezoid):
    time, pulse = trapezoid
    steps, values = eye.cursors_at(time, pulse, UI / 2)
    assert values[steps == 0][0] == pytest.approx(AMPLITUDE)
    assert np.all(values[steps != 0] == 0)
    steps, values = eye.cursors_at(time, pulse, 25e-12)
    assert values[steps == 0][0] == pytest.approx(AMPLITUDE * 0.75)
    assert values[steps == 1][0] == pytest.approx(AMPLITUDE * 0.25)
    steps, values = eye.cursors_at(time, pulse, 25e-12, lag=50e-12)
    assert values[steps == 0][0] == pytest.approx(AMPLITUDE * 0.25)


def test_interference_distribution():
    first, resolution, probability = eye.interference([0.1, -0.2], resolution=0.01)
    volts = first + resolution * np.arange(probability.size)
    expected = {-0.2: 0.25, -0.1: 0.25, 0.0: 0.25, 0.1: 0.25}
    for value, share in expected.items():
        assert probability[np.argmin(np.abs(volts - value))] == pytest.approx(share)
    assert probability.sum() == pytest.approx(1.0)


def test_error_rate_of_a_clean_bit():
    assert eye.error_rate(0.4, [], 0.2, 0.02) == pytest.approx(ndtr(-10), rel=1e-6)
    assert eye.error_rate(0.4, [], 0.25, 0.02) == pytest.approx(0.5 * (ndtr(-7.5) + ndtr(-12.5)), rel=1e-6)
    # one interfering value of 0.1 half of the time
    expected = 0.25 * (ndtr(-10) + ndtr(-15) + ndtr(-5) + ndtr(-10))
    assert eye.error_rate(0.4, [-0.1], 0.2, 0.02) == pytest.approx(expected, rel=1e-3)


# -----------------------------------------------------------------------------
# Bathtub against closed forms
# -----------------------------------------------------------------------------

def test_gaussian_bathtub_margin(trapezoid):
    time, pulse = trapezoid
    tub = eye.bathtub(time, pulse, AMPLITUDE / 2, NOISE, jitter_rms=2e-12)
    sigma = np.hypot(NOISE / SLOPE, 2e-12)
    expected = UI / 2 - ndtri(1 - 2e-12) * sigma
    assert tub.margin(UI / 2) == pytest.approx(expected, abs=0.3e-12)

    # twice the jitter is seen
    wider = eye.bathtub(time, pulse, AMPLITUDE / 2, NOISE, jitter_rms=4e-12)
    assert wider.margin(UI / 2) == pytest.approx(UI / 2 - ndtri(1 - 2e-12) * np.hypot(2e-12, 4e-12),
                                                 abs=0.3e-12)


def test_margin_takes_the_nearer_edge(trapezoid):
    time, pulse = trapezoid
    tub = eye.bathtub(time, pulse, AMPLITUDE / 2, NOISE)
    centre = tub.margin(UI / 2)
    assert tub.margin(UI / 2 - 30e-12) == pytest.approx(centre - 30e-12, abs=0.2e-12)
    assert tub.margin(UI / 2 + 30e-12) == pytest.approx(centre - 30e-12, abs=0.2e-12)


def test_threshold_shift_gives_the_known_time_shift(trapezoid):
    """25 mV at 4 mV/ps narrows each side of the eye by 6.25 ps."""
    time, pulse = trapezoid
    sigma = np.hypot(NOISE / SLOPE, 2e-12)
    for sign in (+1, -1):
        tub = eye.bathtub(time, pulse, AMPLITUDE / 2 + sign * 0.025, NOISE)
        expected = UI / 2 - 0.025 / SLOPE - ndtri(1 - 4e-12) * sigma
        assert tub.margin(UI / 2) == pytest.approx(expected, abs=0.3e-12)


def test_duty_distortion_narrows_the_eye(trapezoid):
    time, pulse = trapezoid
    plain = eye.bathtub(time, pulse, AMPLITUDE / 2, NOISE).margin(UI / 2)
    skewed = eye.bathtub(time, pulse, AMPLITUDE / 2, NOISE, duty_s=20e-12).margin(UI / 2)
    assert plain - skewed == pytest.approx(10e-12, abs=0.5e-12)


def test_closed_eye_gives_a_negative_margin(trapezoid):
    time, pulse = trapezoid
    tub = eye.bathtub(time, pulse, AMPLITUDE / 2, NOISE)
    assert tub.margin(0.0) < -15e-12
    shut = eye.bathtub(time, pulse, AMPLITUDE * 1.5, NOISE)
    assert shut.margin(UI / 2) == -UI / 2


# -----------------------------------------------------------------------------
# Lane margins
# -----------------------------------------------------------------------------

def test_lane_margin_and_the_amplifier_load_fault():
    data = json.loads(CASE.read_text())
    table = validate(data)
    front = rx.sampler_input(table, lane_responses(table))
    codes = centring.centre(table, front)
    margins = eye.sampler_margins(table, front, codes)
    assert 0.3 < margins.worst_ui < 0.5
    assert margins.worst_ui == pytest.approx(np.min(margins.samplers_ui))
    plus, minus = margins.bathtubs[+1], margins.bathtubs[-1]
    assert plus.threshold - minus.threshold == pytest.approx(0.050)

    # rx_amp's load ten times too large: poles ten times lower
    faulty = copy.deepcopy(data)
    faulty["rx_amp"]["poles_hz"] = [pole / 10 for pole in data["rx_amp"]["poles_hz"]]
    table = validate(faulty)
    front = rx.sampler_input(table, lane_responses(table))
    codes = centring.centre(table, front)
    assert eye.sampler_margins(table, front, codes).worst_ui < 0.2


def test_worse_offset_sign_is_taken_either_way(trapezoid):
    """A threshold below the middle of the eye is hurt by a negative offset,
    one above it by a positive offset; the lane margin takes the worse."""
    from types import SimpleNamespace

    from model import clock

    table = validate(json.loads(CASE.read_text()))
    time, pulse = trapezoid
    instants, _ = clock.sampling_instants(table, 200, 200, 24, 24)
    crossing = UI / 2 - instants[0] % UI
    front = rx.SamplerInput(time, pulse, np.zeros((2, time.size)), crossing, 0.0, 0.0)
    levels = table.ref_dac.levels_v
    for ref in (int(np.argmin(np.abs(levels - 0.17))), int(np.argmin(np.abs(levels - 0.23)))):
        codes = SimpleNamespace(ref_code=ref, i_code=200, q_code=200, clock_ref_i=24, clock_ref_q=24)
        margins = eye.sampler_margins(table, front, codes, iq_residual_codes=0)
        plus = margins.bathtubs[+1].margin(margins.phases_s[0]) / UI
        minus = margins.bathtubs[-1].margin(margins.phases_s[0]) / UI
        assert plus != pytest.approx(minus, abs=1e-3)
        assert margins.samplers_ui[0] == pytest.approx(min(plus, minus))
        worse = "minus" if levels[ref] < AMPLITUDE / 2 else "plus"
        assert (minus < plus) == (worse == "minus")
