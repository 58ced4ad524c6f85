# =============================================================================
# test_channel.py  channel pulse, cursor and eye math
# =============================================================================

import numpy as np
import pytest

from wadiq import channel
from wadiq.channel import (UI, ChannelError, cursors, mismatch_percent, pulse_from_s21,
                           s21_from_nodes, trapezoid_spectrum, worst_eye)

FREQUENCY = np.arange(0, 2001) * 20e6
TIME = np.arange(0, 12000) * UI / 1000
CENTRE = 4 * UI


def triangle(peak, centre, time=TIME):
    return peak * np.clip(1 - np.abs(time - centre) / UI, 0, None)


def crossing(time, values, level, rising=True):
    above = values > level if rising else values < level
    return time[np.argmax(above)]


# -----------------------------------------------------------------------------
# S21 and pulse response
# -----------------------------------------------------------------------------

def test_s21_of_matched_divider_is_one():
    source = np.ones(3)
    assert np.allclose(s21_from_nodes(source, [0.5, 0.25, -0.5j]), [1, 0.5, -1j])


@pytest.mark.parametrize("source, far", [
    ([1.0, 0.0], [0.5, 0.5]),
    ([1.0, 1.0], [0.5]),
    ([1.0, 1.0], [0.5, np.nan]),
    (None, [0.5, 0.5]),
    (["a", "b"], [0.5, 0.5]),
])
def test_s21_rejects_bad_nodes(source, far):
    with pytest.raises(ValueError):
        s21_from_nodes(source, far)


def test_trapezoid_spectrum_matches_integral():
    time = np.arange(0, 2e-9, 0.05e-12)
    start, width, edge = 300e-12, UI, 40e-12
    shape = np.interp(time, [0, start - edge / 2, start + edge / 2, start + width - edge / 2,
                             start + width + edge / 2, 2e-9], [0, 0, 1, 1, 0, 0])
    for frequency in (0.0, 1.28e9, 7e9):
        integral = np.trapezoid(shape * np.exp(-2j * np.pi * frequency * time), time)
        assert trapezoid_spectrum(frequency, width, edge, 1.0, start) == pytest.approx(
            integral, rel=1e-4, abs=1e-16)


def test_pulse_through_delay_keeps_swing_and_timing():
    delay = 100e-12
    time, volts = pulse_from_s21(FREQUENCY, np.exp(-2j * np.pi * FREQUENCY * delay),
                                 swing=0.5, start=200e-12)
    assert np.interp(300e-12 + UI / 2, time, volts) == pytest.approx(0.5, rel=0.01)
    assert crossing(time, volts, 0.25) == pytest.approx(300e-12, abs=2e-12)
    after = time > 400e-12
    assert crossing(time[after], volts[after], 0.25, rising=False) == pytest.approx(
        300e-12 + UI, abs=2e-12)


def test_pulse_through_rc_low_pass():
    tau, edge, start = 100e-12, 40e-12, 200e-12
    s21 = 1 / (1 + 2j * np.pi * FREQUENCY * tau)
    time, volts = pulse_from_s21(FREQUENCY, s21, edge=edge, swing=0.5, start=start)

    def ramp(t):
        t = np.clip(t, 0, None)
        return t - tau * (1 - np.exp(-t / tau))

    rise = start - edge / 2
    fall = start + UI - edge / 2
    exact = 0.5 / edge * (ramp(time - rise) - ramp(time - rise - edge)
                          - ramp(time - fall) + ramp(time - fall - edge))
    assert np.max(np.abs(volts - exact)) < 0.002
    assert np.trapezoid(volts, time) == pytest.approx(0.5 * UI, rel=0.002)


@pytest.mark.parametrize("frequency, s21", [
    (FREQUENCY[1:], np.ones(2000)),
    (FREQUENCY ** 1.01, np.ones(2001)),
    (FREQUENCY, np.ones(2000)),
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, 1.0)),
    ([], []),
])
def test_pulse_rejects_bad_sweep(frequency, s21):
    with pytest.raises(ValueError):
        pulse_from_s21(frequency, s21)


def test_mismatch_percent_of_peak():
    reference = np.array([0.0, 2.0, 1.0, 0.0])
    assert mismatch_percent(reference, reference + [0, 0, 0.1, 0]) == pytest.approx(5.0)
    assert mismatch_percent(reference, reference - [0, 0, 0.1, 0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        mismatch_percent(np.zeros(4), reference)


# -----------------------------------------------------------------------------
# Cursors
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.0, 0.6), (0.6, 1.0)])
def test_cursors_main_is_larger_peak(first, second):
    pulse = triangle(first, CENTRE) + triangle(second, CENTRE + 3 * UI)
    main, offsets, values = cursors(TIME, pulse)
    assert main == pytest.approx(CENTRE if first > second else CENTRE + 3 * UI)
    assert values[offsets == 0][0] == pytest.approx(max(first, second))
    other = 3 if first > second else -3
    assert values[offsets == other][0] == pytest.approx(min(first, second))


def test_cursors_at_given_main():
    pulse = triangle(1.0, CENTRE) + triangle(0.3, CENTRE + UI) + triangle(-0.1, CENTRE + 2 * UI)
    main, offsets, values = cursors(TIME, pulse, main=CENTRE + UI / 4)
    assert offsets[0] == -4 and offsets[-1] == 7
    picked = dict(zip(offsets.tolist(), values))
    assert picked[0] == pytest.approx(0.75 + 0.3 / 4)
    assert picked[1] == pytest.approx(0.3 * 0.75 - 0.1 / 4)
    assert picked[-1] == pytest.approx(0.25)


def test_cursors_reject_bad_input():
    with pytest.raises(ValueError):
        cursors(TIME, -triangle(1.0, CENTRE))
    with pytest.raises(ValueError):
        cursors(TIME, triangle(1.0, CENTRE), main=-UI)
    with pytest.raises(ValueError):
        cursors(TIME[::-1], triangle(1.0, CENTRE))


# -----------------------------------------------------------------------------
# Worst-case eye
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("echo", [0.2, -0.2])
@pytest.mark.parametrize("side", [1, -1])
def test_eye_of_pulse_with_echo(echo, side):
    pulse = triangle(1.0, CENTRE) + triangle(echo, CENTRE + side * UI)
    eye = worst_eye(TIME, pulse)
    assert eye.width == pytest.approx((1 - abs(echo) / 2) * UI, abs=0.002 * UI)
    assert eye.height == pytest.approx(1 - abs(echo), abs=1e-3)
    assert eye.centre == pytest.approx(CENTRE + side * echo / 4 * UI, abs=0.002 * UI)


@pytest.mark.parametrize("left, right", [(0.2, -0.05), (-0.05, 0.2)])
def test_eye_with_two_aggressors(left, right):
    pulse = triangle(1.0, CENTRE)
    aggressors = [triangle(left, CENTRE), triangle(right, CENTRE)]
    eye = worst_eye(TIME, pulse, aggressors=aggressors)
    assert eye.width == pytest.approx(0.75 * UI, abs=0.002 * UI)
    assert eye.height == pytest.approx(0.75, abs=1e-3)
    assert worst_eye(TIME, pulse).width == pytest.approx(UI, abs=0.002 * UI)


def test_closed_eye_has_no_width():
    pulse = triangle(1.0, CENTRE) + triangle(0.7, CENTRE + UI) + triangle(0.5, CENTRE - UI)
    eye = worst_eye(TIME, pulse)
    assert eye.width == 0.0
    assert eye.height < 0


def test_eye_rejects_bad_input():
    pulse = triangle(1.0, CENTRE)
    with pytest.raises(ValueError):
        worst_eye(TIME, pulse, aggressors=[pulse[:-1]])
    with pytest.raises(ValueError):
        worst_eye(TIME ** 1.01, pulse)
    with pytest.raises(ValueError):
        worst_eye(TIME, np.zeros_like(pulse))
    with pytest.raises(ValueError):
        worst_eye(TIME, np.where(TIME > CENTRE, np.nan, pulse))


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_check_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(channel, "RUN_FOLDER", tmp_path)
    monkeypatch.setattr(channel, "CHANNEL", tmp_path / "missing.sp")
    assert channel.main([]) == 1
    assert "error:" in capsys.readouterr().err


def test_run_reports_missing_vector(tmp_path, monkeypatch):
    monkeypatch.setattr(channel, "RUN_FOLDER", tmp_path)
    deck = "\n".join(["divider", "v1 a 0 dc 1", "r1 a b 50", "r2 b 0 50", ".control", "op",
                      "write divider.raw v(b)", ".endc", ".end", ""])
    plot, _ = channel.run_ngspice("divider", deck)
    assert plot["v(b)"][0] == pytest.approx(0.5)
    with pytest.raises(ChannelError):
        channel._get(plot, "v(far2)")
