# =============================================================================
# test_clockpath.py  clock-path edge measurements and deck pieces
# =============================================================================

import numpy as np
import pytest

from wadiq import clockpath
from wadiq.clockpath import (MEASURED_PERIODS, PERIOD, PHASES, START, UI, Codes, MeasurementError,
                             after_data, circular_mean, deck_groups, frozen_shift, measure_window,
                             nearest_edges, periodic_edges, phase_errors, rising_edges,
                             switched_code_sources, whole_drift, worst, wrapped)

PS = 1e-12
VDD = 1.2
STEP = 1 * PS


def square(time, rises, high=PERIOD / 2, vdd=VDD, edge=20 * PS):
    """A clock with linear edges whose mid crossings rise at rises."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - high) / edge + 0.5, 0, 1)
        wave += vdd * (up - down)
    return wave


def phase_plot(offsets, start=2e-9, periods=12, data_lag=0.0):
    """ph0..ph3 with ph(k) due k UI after ph0 plus offsets[k], and rx_amp
    output crossing data_lag before every UI boundary of ph0."""
    time = np.arange(0.0, start + (periods + 1) * PERIOD, STEP)
    plot = {"time": time}
    first = start + np.arange(periods) * PERIOD
    for index, phase in enumerate(PHASES):
        plot[f"v(xlane_rx.{phase})"] = square(time, first + index * UI + offsets[index])
    data = square(time, start - PERIOD + np.arange(periods + 2) * PERIOD - data_lag, high=2 * UI, vdd=0.4)
    plot["v(xlane_rx.outp)"] = data
    plot["v(xlane_rx.outn)"] = np.full_like(time, 0.2)
    return plot


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def test_rising_edges_of_a_known_clock():
    time = np.arange(0.0, 10e-9, STEP)
    rises = np.array([1e-9, 1e-9 + PERIOD, 1e-9 + 2 * PERIOD])
    found = rising_edges(time, square(time, rises), VDD / 2)
    assert np.allclose(found, rises, atol=0.01 * PS)


def test_rising_edges_reject_garbled_waves():
    time = np.arange(0.0, 1e-9, STEP)
    wave = square(time, [0.5e-9])
    wave[10] = np.nan
    with pytest.raises(ValueError):
        rising_edges(time, wave, VDD / 2)
    with pytest.raises(ValueError):
        rising_edges(time, wave[:-5], VDD / 2)


def test_periodic_edges_picks_the_window():
    edges = 1e-9 + np.arange(6) * PERIOD
    chosen = periodic_edges(edges, 1.5e-9, 1e-9 + 4.5 * PERIOD, "ph0", 3)
    assert np.allclose(chosen, edges[1:5])


def test_periodic_edges_fails_on_a_missing_or_extra_edge():
    edges = 1e-9 + np.arange(6) * PERIOD
    with pytest.raises(MeasurementError, match="not one period"):
        periodic_edges(np.delete(edges, 2), 0.0, 1e-8, "ph0", 3)
    with pytest.raises(MeasurementError, match="not one period"):
        periodic_edges(np.sort(np.append(edges, edges[2] + UI)), 0.0, 1e-8, "ph0", 3)
    with pytest.raises(MeasurementError, match="at least 3"):
        periodic_edges(edges[:2], 0.0, 1e-8, "ph0", 3)


def test_nearest_edges_pairs_and_fails_without_partner():
    reference = np.array([1e-9, 1e-9 + PERIOD])
    edges = reference + UI + np.array([3 * PS, -2 * PS])
    assert np.allclose(nearest_edges(reference, edges, UI) - reference - UI, [3 * PS, -2 * PS])
    with pytest.raises(MeasurementError, match="half a period"):
        nearest_edges(reference, edges[:1], UI)
    with pytest.raises(MeasurementError):
        nearest_edges(reference, np.array([]), UI)


# -----------------------------------------------------------------------------
# Errors
# -----------------------------------------------------------------------------

def test_phase_errors_of_known_offsets():
    ph0 = 2e-9 + np.arange(3) * PERIOD
    edges = {"ph0": ph0, "ph1": ph0 + UI + 3 * PS, "ph2": ph0 + 2 * UI - 5 * PS, "ph3": ph0 + 3 * UI + 7 * PS}
    iq, duty = phase_errors(edges)
    assert np.allclose(iq["ph1-ph0"], 3 * PS)
    assert np.allclose(iq["ph3-ph2"], 12 * PS)
    assert np.allclose(duty["ph2-ph0"], -5 * PS)
    assert np.allclose(duty["ph3-ph1"], 4 * PS)


def test_phase_errors_need_every_phase():
    ph0 = 2e-9 + np.arange(3) * PERIOD
    with pytest.raises(MeasurementError, match="ph3"):
        phase_errors({"ph0": ph0, "ph1": ph0 + UI, "ph2": ph0 + 2 * UI})


def test_worst_in_both_orders():
    assert worst({"ph1-ph0": [1 * PS, -5 * PS], "ph3-ph2": [3 * PS]}) == ("ph1-ph0", pytest.approx(-5 * PS))
    assert worst({"ph3-ph2": [3 * PS], "ph1-ph0": [1 * PS, -5 * PS]}) == ("ph1-ph0", pytest.approx(-5 * PS))
    assert worst({"ph1-ph0": [2 * PS], "ph3-ph2": [-1 * PS, 9 * PS]}) == ("ph3-ph2", pytest.approx(9 * PS))
    assert worst({"ph3-ph2": [-1 * PS, 9 * PS], "ph1-ph0": [2 * PS]}) == ("ph3-ph2", pytest.approx(9 * PS))


def test_worst_fails_on_empty_or_garbled_errors():
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"ph1-ph0": []})
    with pytest.raises(MeasurementError):
        worst({"ph1-ph0": [1 * PS, np.nan]})


# -----------------------------------------------------------------------------
# Position against the data and drift
# -----------------------------------------------------------------------------

def test_wrapped_and_circular_mean():
    assert wrapped(0.6 * UI) == pytest.approx(-0.4 * UI)
    assert wrapped(-0.6 * UI) == pytest.approx(0.4 * UI)
    assert wrapped(0.2 * UI) == pytest.approx(0.2 * UI)
    assert wrapped(0.7 * PERIOD, PERIOD) == pytest.approx(-0.3 * PERIOD)
    middle = circular_mean([UI - 2 * PS, 4 * PS], UI)
    assert wrapped(middle) == pytest.approx(1 * PS, abs=0.01 * PS)
    assert circular_mean([100 * PS, 120 * PS], UI) == pytest.approx(110 * PS, abs=0.1 * PS)
    with pytest.raises(MeasurementError):
        circular_mean([], UI)


def test_after_data_known_lag_and_missing_data():
    data = 1e-9 + np.arange(10) * 2 * UI
    phase = data[2:6] + 150 * PS
    assert after_data(phase, data) == pytest.approx(150 * PS, abs=0.01 * PS)
    assert after_data(phase + UI, data) == pytest.approx(150 * PS, abs=0.01 * PS)
    with pytest.raises(MeasurementError, match="no data crossing"):
        after_data(phase, data[5:])


def test_frozen_shift_sign_and_wrap():
    shift, fraction = frozen_shift(100 * PS, 150 * PS)
    assert shift == pytest.approx(50 * PS) and fraction == pytest.approx(50 * PS)
    shift, fraction = frozen_shift(10 * PS, PERIOD - 20 * PS)
    assert shift == pytest.approx(-30 * PS) and fraction == pytest.approx(-30 * PS)
    shift, fraction = frozen_shift(0.0, UI + 40 * PS)
    assert shift == pytest.approx(UI + 40 * PS) and fraction == pytest.approx(40 * PS)


def test_whole_drift_takes_the_estimates_whole_uis():
    assert whole_drift(50 * PS, 430 * PS) == pytest.approx(50 * PS + UI)
    assert whole_drift(-100 * PS, -80 * PS) == pytest.approx(-100 * PS)
    assert whole_drift(150 * PS, -600 * PS) == pytest.approx(150 * PS - 2 * UI)
    with pytest.raises(MeasurementError, match="quarter"):
        whole_drift(150 * PS, -800 * PS)
    with pytest.raises(MeasurementError, match="quarter"):
        whole_drift(0.0, 0.3 * UI)


# -----------------------------------------------------------------------------
# A window of a synthetic run
# -----------------------------------------------------------------------------

def test_measure_window_of_known_phases():
    offsets = [0.0, 4 * PS, -6 * PS, 1 * PS]
    plot = phase_plot(offsets, data_lag=120 * PS)
    start = 2e-9 + 2 * PERIOD - UI
    edges, iq, duty, phase, position = measure_window(plot, VDD, start, start + MEASURED_PERIODS * PERIOD)
    assert edges["ph0"].size == MEASURED_PERIODS
    assert np.allclose(iq["ph1-ph0"], 4 * PS, atol=0.05 * PS)
    assert np.allclose(iq["ph3-ph2"], 7 * PS, atol=0.05 * PS)
    assert np.allclose(duty["ph2-ph0"], -6 * PS, atol=0.05 * PS)
    assert np.allclose(duty["ph3-ph1"], -3 * PS, atol=0.05 * PS)
    assert phase == pytest.approx((2e-9 - START) % PERIOD, abs=0.05 * PS)
    assert position == pytest.approx(120 * PS, abs=0.05 * PS)


def test_measure_window_fails_on_missing_or_short_input():
    plot = phase_plot([0.0, 0.0, 0.0, 0.0])
    start = 2e-9 + 2 * PERIOD - UI
    stop = start + MEASURED_PERIODS * PERIOD
    missing = dict(plot)
    del missing["v(xlane_rx.ph2)"]
    with pytest.raises(MeasurementError, match="ph2"):
        measure_window(missing, VDD, start, stop)
    flat = dict(plot)
    flat["v(xlane_rx.ph1)"] = np.zeros_like(plot["time"])
    with pytest.raises(MeasurementError, match="ph1"):
        measure_window(flat, VDD, start, stop)
    with pytest.raises(MeasurementError, match="ends at"):
        measure_window(plot, VDD, plot["time"][-1] - PERIOD, plot["time"][-1])


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def test_switched_code_sources():
    lines = switched_code_sources("code_i", [5, 6], [4e-9], 3, VDD)
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert "pwl(0 1.2 4.000000000e-09 1.2 4.040000000e-09 0.0)" in sources["vcode_i0"]
    assert "pwl(0 0.0 4.000000000e-09 0.0 4.040000000e-09 1.2)" in sources["vcode_i1"]
    assert sources["vcode_i2"].endswith(" 1.2")
    assert sum(line.startswith("rcode_i") and line.endswith("1k") for line in lines) == 3
    with pytest.raises(ValueError):
        switched_code_sources("code_i", [5, 6], [], 3, VDD)


def test_deck_groups_share_reference_codes_and_drop_repeats():
    own = Codes("own", 20, 171, 159, 20, 20, 1)
    typical = Codes("typical", 20, 190, 178, 20, 20, 1)
    again = Codes("again", 20, 171, 159, 20, 20, 1)
    other = Codes("other", 21, 171, 159, 21, 20, 1)
    groups = deck_groups([own, typical, again, other])
    assert [[codes.name for codes in group] for group in groups] == [["own", "typical"], ["other"]]
    with pytest.raises(ValueError):
        clockpath.clock_path_body(VDD, [own, other])


def test_settled_needs_a_clean_edge_a_period_before():
    edges = 2e-9 + np.arange(4) * PERIOD
    clockpath.settled(edges, edges[1])
    with pytest.raises(MeasurementError, match="settled"):
        clockpath.settled(edges, edges[0])
    with pytest.raises(MeasurementError, match="settled"):
        clockpath.settled(np.array([edges[0] + 0.5 * PERIOD, edges[1]]), edges[1])


def test_steady_catches_a_disturbed_edge():
    edges = 2e-9 + np.arange(3) * PERIOD
    clockpath.steady(edges + np.array([0.0, 1.0 * PS, -0.5 * PS]), "ph0")
    with pytest.raises(MeasurementError, match="settled"):
        clockpath.steady(edges + np.array([-18 * PS, 0.0, 0.0]), "ph0")
    with pytest.raises(MeasurementError, match="settled"):
        clockpath.steady(edges + np.array([0.0, 0.0, 4 * PS]), "ph0")
