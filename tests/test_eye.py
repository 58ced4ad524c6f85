# =============================================================================
# test_eye.py  eye height and width
# =============================================================================

import numpy as np
import pytest

from wadiq.eye import eye_opening
from wadiq.prbs import prbs7

UI = 390.625e-12
EDGE = 120e-12
HIGH = 0.5
START = 1e-9
STEP = 1e-12


# -----------------------------------------------------------------------------
# Synthetic NRZ waveform
# -----------------------------------------------------------------------------

def nrz(levels, shifts):
    """Bit k holds levels[k] from START + k * UI. Every change is a straight
    ramp of duration EDGE centred on its boundary moved by shifts[k]. The time
    points are uneven, as in a transient run."""
    corners_time, corners_volts = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = START + index * UI + shifts[index]
            corners_time += [centre - EDGE / 2, centre + EDGE / 2]
            corners_volts += [levels[index - 1], levels[index]]
    stop = START + (len(levels) + 1) * UI
    corners_time.append(stop)
    corners_volts.append(levels[-1])

    generator = np.random.default_rng(3)
    time = np.unique(np.concatenate([corners_time, generator.uniform(0, stop, 20 * len(levels))]))
    return time, np.interp(time, corners_time, corners_volts)


def edge_shifts(bits, rising, falling):
    """Shift of each boundary by the direction of its edge."""
    shifts = np.zeros(len(bits))
    for index in range(1, len(bits)):
        if bits[index] > bits[index - 1]:
            shifts[index] = rising
        elif bits[index] < bits[index - 1]:
            shifts[index] = falling
    return shifts


BITS = prbs7(254)


# -----------------------------------------------------------------------------
# Known eyes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("early, late", [(10e-12, 30e-12), (30e-12, 10e-12)])
def test_jitter_closes_width_by_both_shifts(early, late):
    # even boundaries move late, odd ones early, whichever the edge direction
    shifts = np.where(np.arange(BITS.size) % 2 == 0, late, -early)
    time, volts = nrz(HIGH * BITS, shifts)
    eye = eye_opening(time, volts, UI, BITS, START, 20, STEP)
    assert eye.latency == 0
    assert eye.height == pytest.approx(HIGH, rel=0.01)
    assert eye.width == pytest.approx(1 - (early + late) / UI, rel=0.02)
    assert eye.threshold == pytest.approx(HIGH / 2, abs=0.01)
    assert eye.phase == pytest.approx(0.5 + (late - early) / (2 * UI), abs=0.01)


@pytest.mark.parametrize("rising, falling", [(30e-12, -10e-12), (-10e-12, 30e-12)])
def test_edge_skew_moves_threshold(rising, falling):
    # Straight edges of slope HIGH / EDGE meet at HIGH / 2 + slope * (falling - rising) / 2,
    # where the eye is open for the whole UI.
    time, volts = nrz(HIGH * BITS, edge_shifts(BITS, rising, falling))
    eye = eye_opening(time, volts, UI, BITS, START, 20, STEP)
    slope = HIGH / EDGE
    assert eye.height == pytest.approx(HIGH, rel=0.01)
    assert eye.width == pytest.approx(1.0, rel=0.02)
    assert eye.threshold == pytest.approx(HIGH / 2 + slope * (falling - rising) / 2, abs=0.01)
    assert eye.phase == pytest.approx(0.5 + (rising + falling) / (2 * UI), abs=0.01)


@pytest.mark.parametrize("sag, rise", [(0.12, 0.05), (0.05, 0.12)])
def test_height_takes_lowest_one_and_highest_zero(sag, rise):
    # every third one sags and every third zero rises
    levels = np.where(BITS == 1, HIGH, 0.0)
    levels[np.flatnonzero(BITS == 1)[::3]] -= sag
    levels[np.flatnonzero(BITS == 0)[::3]] += rise
    time, volts = nrz(levels, np.zeros(BITS.size))
    eye = eye_opening(time, volts, UI, BITS, START, 20, STEP)
    width, threshold = ramp_eye(levels)
    assert eye.height == pytest.approx(HIGH - sag - rise, rel=0.01)
    assert eye.width == pytest.approx(width, rel=0.02)
    assert eye.threshold == pytest.approx(threshold, abs=0.005)


def ramp_eye(levels):
    """Widest span and its threshold from the ramp geometry alone: a ramp from
    a to b crosses v at EDGE * ((v - a) / (b - a) - 1/2) from its boundary,
    and the span is a UI less the spread of those crossings."""
    ramps = {(a, b) for a, b in zip(levels[:-1], levels[1:]) if (a < HIGH / 2) != (b < HIGH / 2)}
    best = (np.inf, None)
    for threshold in np.linspace(0, HIGH, 5001):
        crossings = [EDGE * ((threshold - a) / (b - a) - 0.5) for a, b in ramps]
        best = min(best, (max(crossings) - min(crossings), threshold))
    return 1 - best[0] / UI, best[1]


def test_latency_is_found():
    waveform_bits = np.concatenate([np.ones(5, dtype=np.uint8), BITS])
    time, volts = nrz(HIGH * waveform_bits, np.zeros(waveform_bits.size))
    eye = eye_opening(time, volts, UI, BITS, START, 20, STEP)
    assert eye.latency == 5
    assert eye.height == pytest.approx(HIGH, rel=0.01)
    assert eye.width == pytest.approx(1.0, rel=0.02)


def test_closed_eye_gives_zero():
    other = np.random.default_rng(7).integers(0, 2, BITS.size)
    time, volts = nrz(HIGH * other, np.zeros(BITS.size))
    eye = eye_opening(time, volts, UI, BITS, START, 20, STEP)
    assert eye.height == 0.0
    assert eye.width == 0.0

    time = np.linspace(0, START + 300 * UI, 5000)
    eye = eye_opening(time, np.full(time.size, 0.2), UI, BITS, START, 20, STEP)
    assert (eye.height, eye.width) == (0.0, 0.0)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_and_garbled_input_fails():
    time, volts = nrz(HIGH * BITS, np.zeros(BITS.size))
    with pytest.raises(ValueError, match="volts is missing"):
        eye_opening(time, None, UI, BITS, START, 20, STEP)
    with pytest.raises(ValueError, match="non-empty"):
        eye_opening(time, [], UI, BITS, START, 20, STEP)
    with pytest.raises(ValueError, match="bits"):
        eye_opening(time, volts, UI, [], START, 20, STEP)
    garbled = volts.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        eye_opening(time, garbled, UI, BITS, START, 20, STEP)
    shuffled = time.copy()
    shuffled[[500, 501]] = shuffled[[501, 500]]
    with pytest.raises(ValueError, match="not sorted"):
        eye_opening(shuffled, volts, UI, BITS, START, 20, STEP)
    with pytest.raises(ValueError, match="step"):
        eye_opening(time, volts, UI, BITS, START, 20, 0.0)
    with pytest.raises(ValueError, match="first_edge"):
        eye_opening(time, volts, UI, BITS, time[-1] + 1e-9, 20, STEP)


def test_too_short_input_fails():
    time, volts = nrz(HIGH * BITS[:40], np.zeros(40))
    with pytest.raises(ValueError, match="fewer than 32"):
        eye_opening(time, volts, UI, BITS, START, 20, STEP)
    time, volts = nrz(HIGH * BITS, np.zeros(BITS.size))
    with pytest.raises(ValueError, match="fewer than 32"):
        eye_opening(time, volts, UI, BITS[:20], START, 0, STEP)
