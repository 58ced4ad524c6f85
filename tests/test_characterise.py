# =============================================================================
# test_characterise.py  measurements behind the model's parameter tables
# =============================================================================

import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import parameters
from wadiq import characterise as ch
from wadiq.spice import Corner, SimulationError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt_1p20V_25C", "ss_1p14V_125C", "ff_1p26V_m40C"]
PS = 1e-12


def trapezoid(rise, fall, high=1.0, period=1e-9, step=0.1e-12):
    """One pulse with linear edges of the given 0 to 100 % durations."""
    time = np.arange(0.0, period, step)
    start, stop = 100 * PS, 100 * PS + rise + 300 * PS
    wave = np.interp(time, [0, start, start + rise, stop, stop + fall, period], [0, 0, high, high, 0, 0])
    return time, wave


# -----------------------------------------------------------------------------
# Edges and delays
# -----------------------------------------------------------------------------

def test_paired_delays_takes_the_kth_edge_of_each():
    launches = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    arrivals = launches[:3] + np.array([1.7, 1.8, 1.9]) * 1e-9
    assert np.allclose(ch.paired_delays(launches, arrivals, "block", "figure"), [1.7e-9, 1.8e-9, 1.9e-9])


def test_paired_delays_fails_on_extra_missing_or_early_edges():
    with pytest.raises(SimulationError, match="block: figure"):
        ch.paired_delays([1e-9], [2e-9, 3e-9], "block", "figure")
    with pytest.raises(SimulationError):
        ch.paired_delays([1e-9, 2e-9], [], "block", "figure")
    with pytest.raises(SimulationError):
        ch.paired_delays([1e-9, 2e-9], [0.5e-9], "block", "figure")


def test_latest_before_measures_from_the_grid():
    assert np.allclose(ch.latest_before(1e-9, 0.4e-9, [1.25e-9, 1.45e-9, 2.19e-9]),
                       [0.25e-9, 0.05e-9, 0.39e-9])


def test_edge_durations_keep_rise_and_fall_apart():
    time, wave = trapezoid(100 * PS, 50 * PS)
    rises, falls = ch.edge_durations(time, wave, 0.0, 1.0)
    assert rises == pytest.approx([60 * PS], abs=0.2 * PS)
    assert falls == pytest.approx([30 * PS], abs=0.2 * PS)
    time, wave = trapezoid(50 * PS, 100 * PS)
    rises, falls = ch.edge_durations(time, wave, 0.0, 1.0)
    assert rises == pytest.approx([30 * PS], abs=0.2 * PS)
    assert falls == pytest.approx([60 * PS], abs=0.2 * PS)


def test_edge_durations_fail_on_garbled_input():
    time, wave = trapezoid(100 * PS, 50 * PS)
    with pytest.raises(ValueError):
        ch.edge_durations(time, wave, 1.0, 0.0)
    with pytest.raises(ValueError):
        ch.edge_durations(time, wave[:-5], 0.0, 1.0)
    wave = wave.copy()
    wave[10] = np.nan
    with pytest.raises(ValueError):
        ch.edge_durations(time, wave, 0.0, 1.0)


def test_high_times_and_toggles():
    assert np.allclose(ch.high_times([1e-9, 3e-9], [0.5e-9, 1.8e-9, 3.9e-9]), [0.8e-9, 0.9e-9])
    time = np.arange(0.0, 10e-9, 1e-12)
    square = 1.2 * (np.sin(2 * np.pi * time / 1.5625e-9) > 0)
    assert ch.toggles(time, square, 1.2, 2, 1)
    assert not ch.toggles(time, 0.5 + 0.1 * square, 1.2, 1, 1)
    once = 1.2 * ((time > 1e-9) & (time < 2e-9))
    assert ch.toggles(time, once, 1.2, 1, 1)
    assert not ch.toggles(time, once, 1.2, 2, 1)


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

WEIGHTS = np.array([1.8, 3.2, 6.9, 14.0, 28.0, 57.0, 118.0, 246.0, 514.0]) * PS


def linear_line(base, code):
    return base + ch.code_bits([code])[0] @ WEIGHTS


def test_bit_weights_of_a_known_linear_table():
    lines = ["i"] * 6 + ["q"] * 6
    codes = [0, 1, 2, 4, 8, 341, 0, 16, 32, 64, 128, 256]
    delays = [linear_line(830 * PS if line == "i" else 829 * PS, code) for line, code in zip(lines, codes)]
    bases, weights, residual = ch.fit_bit_weights(lines, codes, delays)
    assert bases["i"] == pytest.approx(830 * PS, abs=1e-15)
    assert bases["q"] == pytest.approx(829 * PS, abs=1e-15)
    assert np.allclose(weights, WEIGHTS, atol=1e-15)
    assert np.max(np.abs(residual)) < 1e-15


def test_bit_weights_fail_on_missing_bits_or_garbled_delays():
    codes = [0, 1, 2, 4, 8, 16, 32, 64, 128]
    delays = [linear_line(830 * PS, code) for code in codes]
    with pytest.raises(ValueError, match="every bit"):
        ch.fit_bit_weights(["i"] * len(codes), codes, delays)
    codes = codes + [256]
    delays = delays + [np.nan]
    with pytest.raises(ValueError):
        ch.fit_bit_weights(["i"] * len(codes), codes, delays)
    with pytest.raises(ValueError):
        ch.fit_bit_weights(["i"] * 3, [0, 1, 512], [1e-9, 1e-9, 1e-9])
    with pytest.raises(ValueError):
        ch.fit_bit_weights(["i"] * 2, [0, 1, 2], [1e-9, 1e-9])


def test_drift_fit_on_known_points_in_both_orders():
    def delay(vdd, temp, base):
        return base * (1 - 1.6 * (vdd - 1.2) + 0.0009 * (temp - 25))

    vdds, temps = [1.2, 1.14, 1.2], [25.0, 25.0, 125.0]
    per_volt, per_kelvin = ch.fit_drift(vdds, temps, [delay(v, t, 2e-9) for v, t in zip(vdds, temps)])
    assert per_volt == pytest.approx(-1.6, rel=1e-9)
    assert per_kelvin == pytest.approx(0.0009, rel=1e-9)

    # The first point is the reference, so a slow corner refers to its own.
    vdds, temps = [1.14, 1.26, 1.14], [125.0, 125.0, -40.0]
    base = delay(1.14, 125.0, 2e-9)
    delays = [base * (1 + 0.9 * (v - 1.14) - 0.0011 * (t - 125)) for v, t in zip(vdds, temps)]
    per_volt, per_kelvin = ch.fit_drift(vdds, temps, delays)
    assert per_volt == pytest.approx(0.9, rel=1e-9)
    assert per_kelvin == pytest.approx(-0.0011, rel=1e-9)


def test_drift_fit_fails_without_both_directions():
    with pytest.raises(ValueError):
        ch.fit_drift([1.2, 1.14], [25, 25], [2e-9, 2.1e-9])
    with pytest.raises(ValueError):
        ch.fit_drift([1.2, 1.14, 1.26], [25, 25, 25], [2e-9, 2.1e-9, 1.9e-9])
    with pytest.raises(ValueError):
        ch.fit_drift([1.2, 1.14, 1.2], [25, 25, 125], [2e-9, -2.1e-9, 2.2e-9])
    with pytest.raises(ValueError):
        ch.fit_drift([1.2, 1.14, 1.2], [25, 25, 125], [2e-9, np.nan, 2.2e-9])


FREQUENCY = np.logspace(6, 11, 101)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    response = gain / (1 + s / first)
    return response if second is None else response / (1 + s / second)


def test_pole_fit_of_one_and_two_poles():
    gain, poles = ch.fit_poles(FREQUENCY, two_pole(3.6, 2.5e9, None))
    assert gain == pytest.approx(3.6, rel=1e-6)
    assert poles[0] == pytest.approx(2.5e9, rel=1e-6)
    assert poles[1] > 1e3 * 2.5e9
    for first, second in ((2.5e9, 18e9), (18e9, 2.5e9)):
        gain, poles = ch.fit_poles(FREQUENCY, two_pole(3.6, first, second), span=10)
        assert poles == pytest.approx((2.5e9, 18e9), rel=1e-6)


def test_pole_fit_fails_on_garbled_responses():
    response = two_pole(3.6, 2.5e9, 18e9)
    with pytest.raises(ValueError):
        ch.fit_poles(FREQUENCY[::-1], response)
    with pytest.raises(ValueError):
        ch.fit_poles(FREQUENCY[:-1], response)
    garbled = response.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        ch.fit_poles(FREQUENCY, garbled)
    s = 1j * FREQUENCY
    resonant = 3.6 / (1 + 0.2 * s / 5e9 + (s / 5e9) ** 2)
    with pytest.raises(ValueError, match="complex"):
        ch.fit_poles(FREQUENCY, resonant, span=10)


def test_integrated_noise_of_a_white_density():
    frequency = np.logspace(6, 11, 201)
    density = np.full(frequency.size, 20e-9)
    assert ch.integrated_noise(frequency, density, 10e9) == pytest.approx(20e-9 * np.sqrt(10e9 - 1e6), rel=1e-9)
    with pytest.raises(ValueError):
        ch.integrated_noise(frequency, density, 1e12)
    with pytest.raises(ValueError):
        ch.integrated_noise(frequency, -density, 1e9)


def regeneration_samples(instant, tau, new_side=150 * PS, old_side=165 * PS):
    offsets = np.arange(-12, 13, 2.5) * PS + instant
    took_new = offsets < instant
    times = np.where(took_new, new_side, old_side) - tau * np.log(np.abs(offsets - instant) / PS)
    return offsets, took_new, times


def test_regeneration_fit_finds_instant_and_tau():
    offsets, took_new, times = regeneration_samples(61.3 * PS, 32 * PS)
    instant, tau = ch.fit_regeneration(offsets, took_new, times)
    assert instant == pytest.approx(61.3 * PS, abs=0.1 * PS)
    assert tau == pytest.approx(32 * PS, rel=1e-2)


def test_regeneration_fit_with_a_given_tau_in_both_directions():
    for instant_in in (57.0 * PS, 63.4 * PS):
        offsets, took_new, times = regeneration_samples(instant_in, 30 * PS, 170 * PS, 150 * PS)
        instant, tau = ch.fit_regeneration(offsets, took_new, times, tau=30 * PS)
        assert instant == pytest.approx(instant_in, abs=0.1 * PS)
        assert tau == 30 * PS


def test_regeneration_fit_fails_without_a_bracket_or_with_mixed_decisions():
    offsets, took_new, times = regeneration_samples(61.3 * PS, 32 * PS)
    with pytest.raises(ValueError, match="bracket"):
        ch.fit_regeneration(offsets, np.ones_like(took_new), times)
    mixed = took_new.copy()
    mixed[-1] = True
    with pytest.raises(ValueError, match="once"):
        ch.fit_regeneration(offsets, mixed, times)
    with pytest.raises(ValueError):
        ch.fit_regeneration(offsets[:-1], took_new, times)
    with pytest.raises(ValueError):
        ch.fit_regeneration(offsets, took_new, times, tau=-1 * PS)


def test_ramp_delay_of_a_step_and_of_a_slow_ramp():
    assert ch.ramp_delay(1e-15, [10 * PS], resolution=0.01 * PS) == pytest.approx(np.log(2) * 10 * PS, rel=1e-2)
    assert ch.ramp_delay(400 * PS, [10 * PS]) == pytest.approx(10 * PS, rel=1e-2)
    with pytest.raises(ValueError):
        ch.ramp_delay(80 * PS, [0.0])


def test_running_range_in_any_order():
    codes = [38, 1, 2, 3, 37, 39, 36, 0]
    toggled = [False, False, True, True, True, False, True, False]
    assert ch.running_range(codes, toggled) == (2, 37)
    order = np.argsort(codes)
    assert ch.running_range(np.array(codes)[order], np.array(toggled)[order]) == (2, 37)


def test_running_range_needs_a_bracket_and_no_gap():
    with pytest.raises(ValueError, match="not tested"):
        ch.running_range([2, 3, 37, 38], [True, True, True, False])
    with pytest.raises(ValueError, match="not tested"):
        ch.running_range([1, 2, 3, 37], [False, True, True, True])
    with pytest.raises(ValueError, match="between"):
        ch.running_range([1, 2, 3, 37, 38], [False, True, False, True, False])
    with pytest.raises(ValueError, match="no tested"):
        ch.running_range([1, 2], [False, False])


def test_running_candidates_straddle_both_ends_of_the_swing():
    dac = np.arange(64) * 0.011
    codes = ch.running_candidates(dac, 0.0, 0.433)
    assert codes == [1, 2, 3, 4, 5, 35, 36, 37, 38, 39]
    with pytest.raises(SimulationError):
        ch.running_candidates(dac, 0.8, 0.9)


def test_clip_level_takes_the_smaller_side_in_both_orders():
    sweep = np.linspace(-0.3, 0.3, 61)
    assert ch.clip_level(np.clip(3 * sweep, -0.4, 0.5)) == pytest.approx(0.4)
    assert ch.clip_level(np.clip(3 * sweep, -0.5, 0.4)) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        ch.clip_level(np.clip(3 * sweep, 0.01, 0.5))
    with pytest.raises(ValueError):
        ch.clip_level([])


def test_output_resistance_of_a_thevenin_source():
    def level(open_circuit, resistance, far_end):
        return far_end + (open_circuit - far_end) * 50 / (50 + resistance)

    assert ch.output_resistance(level(1.2, 52, 0), level(1.2, 52, 0.25), 0.25) == pytest.approx(52)
    assert ch.output_resistance(level(0.0, 47, 0), level(0.0, 47, 0.25), 0.25) == pytest.approx(47)


def test_drift_points_go_to_the_other_ends():
    def corner(vdd, temp):
        return Corner("x", "tt", vdd, temp, Path("h"), Path("n"), Path("f"))

    assert ch.drift_points(corner(1.2, 25)) == [(1.2, 25), (1.14, 25), (1.2, 125.0)]
    assert ch.drift_points(corner(1.14, 125)) == [(1.14, 125), (1.26, 125), (1.14, -40.0)]
    assert ch.drift_points(corner(1.26, -40)) == [(1.26, -40), (1.14, -40), (1.26, 125.0)]


def test_drift_stops_leave_more_time_at_slower_points():
    corner = Corner("x", "tt", 1.2, 25, Path("h"), Path("n"), Path("f"))
    stops = ch.drift_stops(corner, ch.drift_points(corner), 2e-9)
    assert stops[1] == stops[2] > stops[0]
    corner = Corner("x", "ss", 1.14, 125, Path("h"), Path("n"), Path("f"))
    stops = ch.drift_stops(corner, ch.drift_points(corner), 2e-9)
    assert stops[0] == stops[1] == stops[2]
    assert stops[0] - ch.DRIFT_START - ch.PERIOD > 2e-9


# -----------------------------------------------------------------------------
# Bench sources
# -----------------------------------------------------------------------------

def pwl_times(line):
    values = line[line.index("pwl(") + 4:line.index(")")].split()
    return np.array(values[0::2], dtype=float), np.array(values[1::2], dtype=float)


def test_stepped_codes_take_each_value_in_turn():
    steps = [(0.0, 0), (2e-9, 5), (4e-9, 2)]
    lines = ch.stepped_code("code", 3, steps, 1.2, lag=0.1e-9)
    for bit in range(3):
        times, levels = pwl_times(lines[2 * bit])
        assert np.all(np.diff(times) > 0)
        for when, code in steps:
            expected = 1.2 if (code >> bit) & 1 else 0.0
            assert np.interp(when + 0.2e-9, times, levels) == pytest.approx(expected)


def test_delay_codes_change_between_edges():
    for line in ("i", "q"):
        steps = ch.code_steps(line)
        assert all(later > earlier for (earlier, _), (later, _) in zip(steps, steps[1:]))
        for (when, _), (code, measured, before) in zip(steps[1:], ch.LINES[line][1:]):
            assert when == pytest.approx(ch.rising_launch(before, ch.LAGS[line]) - ch.CODE_LEAD)
            assert before <= measured
    codes = [code for line in ch.LINES.values() for code, _, _ in line]
    assert sorted(code for code in codes if code & (code - 1) == 0 and code) == [1 << bit for bit in range(9)]


def test_window_delays_reject_a_code_that_arrives_with_an_edge_in_flight():
    launches = ch.rising_launch(np.arange(10)) + ch.BUFFER_TYPICAL
    delays = ch.window_delays("i", launches, [launches + 0.9e-9], launches + 1.0e-9, "delay_line")
    assert np.allclose(delays, 1.0e-9)
    with pytest.raises(SimulationError, match="delay_line"):
        ch.window_delays("i", launches, [launches + 1.5e-9], launches + 1.6e-9, "delay_line")


def test_an_edge_swallowed_in_the_line_costs_that_edge_alone():
    launches = ch.rising_launch(np.arange(10))
    turn = np.delete(launches + 0.6e-9, 3)              # the fourth edge dies before the turn
    out = np.delete(launches + 1.2e-9, 3)
    times = ch.hop_arrivals(launches, [launches + 0.3e-9, turn, out], ch.PERIOD, "delay_line", "delay")
    assert np.isnan(times[3, 1:]).all() and not np.isnan(times[3, 0])
    delays = times[:, -1] - launches
    assert np.isnan(delays[3])
    assert np.allclose(np.delete(delays, 3), 1.2e-9, rtol=0, atol=1e-15)
    # pairing by count would have shifted every later edge by a period
    counted = ch.paired_delays(launches, out, "delay_line", "delay")
    assert np.allclose(counted[3:], 1.2e-9 + ch.PERIOD, rtol=0, atol=1e-15)
    with pytest.raises(SimulationError, match="at code 4"):
        ch.window_delays("i", launches, [launches + 0.3e-9, turn], out, "delay_line")


def test_sampler_pattern_is_a_valid_source():
    offsets = ch.sampler_offsets(ch.APERTURE_PERIODS, ch.APERTURE_SPAN, 60 * PS)
    assert offsets.size == 4 * ch.APERTURE_PERIODS
    assert np.allclose(offsets[0::2], offsets[1::2])
    points, start = ch.sampler_pattern(0.0, 0.86, 0.44, [0.014, 0.003], 20 * PS, offsets)
    times = np.array([time for time, _ in points])
    assert np.all(np.diff(times) > 0)
    assert start == pytest.approx(ch.SAMPLER_START + ch.APERTURE_PERIODS * ch.PERIOD)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_write_table_refuses_non_finite_figures(tmp_path):
    path = ch.write_table({"generator": "test", "tx": {"rise_s": 2.25e-11}}, tmp_path / "table.json")
    data = json.loads(path.read_text())
    assert list(data)[0] == "generator"
    assert data["tx"]["rise_s"] == 2.25e-11
    with pytest.raises(SimulationError):
        ch.write_table({"tx": {"rise_s": float("nan")}}, tmp_path / "bad.json")


def test_source_hashes_cover_every_leaf_and_fail_on_a_missing_file(tmp_path):
    hashes = ch.source_hashes()
    assert {f"spice/{leaf}.sp" for leaf in ch.LEAVES} <= set(hashes)
    assert "wadiq/characterise.py" in hashes
    with pytest.raises(SimulationError, match="missing"):
        ch.source_hashes(tmp_path)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_table_is_current_and_valid(corner):
    path = ROOT / "model" / "tables" / f"{corner}.json"
    table = parameters.load(path)
    assert table.generator.startswith("generated by python -m wadiq.characterise")
    assert table.sources_sha256 == ch.source_hashes(), "stale table: run make tables"
    limits = tomllib.loads((ROOT / "signoff" / "wadiq.limits.toml").read_text())
    own = next(entry for entry in limits["corner"] if entry["name"] == corner)
    assert (table.corner.name, table.corner.process) == (own["name"], own["process"])
    assert (table.corner.vdd, table.corner.temp) == (own["vdd"], own["temp"])
