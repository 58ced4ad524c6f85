# =============================================================================
# test_retimer_sweep.py  retimer sweep measurements and rule
# =============================================================================

import numpy as np
import pytest

from wadiq.retimer_sweep import (DECISIONS, DIVIDER_DELAY, EDGE, FIRST_CLOCK, GUARD, PERIOD,
                                 SELECT_HIGH, SELECT_LOW, SHUNT,
                                 SMALL_INPUT, STEP, UI, Capture, SamplerTiming, SweepError,
                                 analyse, crossings, deck, decision_times, edge_points,
                                 edge_select, handoffs, input_patterns, margins, plan,
                                 sampler_deck, sampler_timing, sources, summary, supply_power,
                                 swept_delays)


def capture(select, offset, setup, hold, byte_ok=True):
    return Capture(0.0, 0.0, select, offset, {"output": setup, "pair": 1e-9},
                   {"output": hold, "pair": 1e-9}, byte_ok, 5e-9)


# -----------------------------------------------------------------------------
# Crossings and margins
# -----------------------------------------------------------------------------

def test_crossings_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, wave, 0.25), [0.25, 1.75, 2.25])
    assert np.allclose(crossings(time, wave, 0.25, True), [0.25, 2.25])
    assert np.allclose(crossings(time, wave, 0.25, False), [1.75])


def test_crossings_reject_bad_input():
    with pytest.raises(SweepError):
        crossings(np.arange(3.0), np.arange(4.0), 0.5)
    with pytest.raises(SweepError):
        crossings(np.array([]), np.array([]), 0.5)


def test_margins_are_signed_the_right_way():
    setup, hold = margins([10.0], [14.0, 3.0])
    assert setup[0] == pytest.approx(7.0)
    assert hold[0] == pytest.approx(4.0)


def test_margins_without_a_change_on_one_side():
    setup, hold = margins([1.0, 9.0], [5.0])
    assert np.isnan(setup[0]) and hold[0] == pytest.approx(4.0)
    assert setup[1] == pytest.approx(4.0) and np.isnan(hold[1])


# -----------------------------------------------------------------------------
# Rule and figures
# -----------------------------------------------------------------------------

def test_rule_edges_and_wrap():
    assert edge_select(SELECT_LOW - 1e-12) == 0
    assert edge_select(SELECT_LOW) == 1
    assert edge_select(SELECT_HIGH - 1e-12) == 1
    assert edge_select(SELECT_HIGH) == 0
    assert edge_select(SELECT_LOW + 1e-12 - PERIOD) == 1
    assert edge_select(SELECT_LOW + 1e-12 + 2 * PERIOD) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_least_where_the_rule_picks(order):
    inside = (SELECT_LOW + SELECT_HIGH) / 2
    outside = SELECT_HIGH + 100e-12
    captures = [capture(1, inside, 400e-12, 300e-12), capture(1, inside, 350e-12, 500e-12),
                capture(0, outside, 600e-12, 250e-12), capture(0, outside, 700e-12, 450e-12),
                capture(1, outside, 10e-12, 10e-12, byte_ok=False)][::order]
    figures = summary([captures])
    assert figures["edge1_output_setup_min_ps"] == pytest.approx(350)
    assert figures["edge1_output_hold_min_ps"] == pytest.approx(300)
    assert figures["edge0_output_setup_min_ps"] == pytest.approx(600)
    assert figures["edge0_output_hold_min_ps"] == pytest.approx(250)
    assert figures["retimer_setup_min_ps"] == pytest.approx(350)
    assert figures["retimer_hold_min_ps"] == pytest.approx(250)
    assert figures["bytes_checked"] == 4
    assert figures["byte_errors"] == 0


def test_summary_counts_a_wrong_byte_and_needs_both_selects():
    inside = (SELECT_LOW + SELECT_HIGH) / 2
    outside = SELECT_HIGH + 100e-12
    figures = summary([[capture(1, inside, 4e-10, 4e-10, byte_ok=False),
                        capture(0, outside, 4e-10, 4e-10)]])
    assert figures["byte_errors"] == 1
    with pytest.raises(SweepError):
        summary([[capture(1, inside, 4e-10, 4e-10)]])


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def test_edge_points_follow_the_crossings():
    times, values = edge_points([(1e-9, 1), (1e-9 + 1, 1), (3e-9, 0)], 0, 1.2)
    assert np.allclose(times, [0, 0.98e-9, 1.02e-9, 2.98e-9, 3.02e-9])
    assert np.allclose(values, [0, 0, 1.2, 1.2, 0])


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("select", ["0", "1"])
def test_plan_steps_over_one_rxclk320_period(state, select):
    stimulus = plan(state, select, 1.2)
    rises = np.array([rise for rise, _, _ in stimulus.cycles])
    delays = np.array([delay for _, delay, _ in stimulus.cycles])
    assert np.all(np.diff(rises) >= PERIOD - 1e-15)
    steps = np.unique(np.round(delays / STEP))
    assert steps[0] == 0 and steps[-1] == 31 and len(steps) == 32
    for value in np.unique(delays):
        assert np.count_nonzero(delays == value) >= 2
    assert {chosen for _, _, chosen in stimulus.cycles} == {int(select)}


@pytest.mark.parametrize("select", ["0", "1"])
def test_fixed_select_sweeps_the_rule_edges_and_skips_the_rest(select):
    kept = np.round(np.array(swept_delays(select)) / STEP).astype(int)
    every = np.round(np.array(swept_delays("rule")) / STEP).astype(int)
    assert len(every) == 32
    for step in every:
        offset = (DIVIDER_DELAY - step * STEP) % PERIOD
        distance = min(abs(offset - edge) for edge in (SELECT_LOW, SELECT_HIGH, SELECT_LOW + PERIOD,
                                                       SELECT_HIGH - PERIOD))
        if edge_select(offset) == int(select) or distance <= GUARD:
            assert step in kept
        elif distance > GUARD + STEP:
            assert step not in kept
    assert len(kept) < 28


@pytest.mark.parametrize("select", ["0", "1"])
def test_plan_holds_every_kept_delay_across_the_gaps(select):
    delays = swept_delays(select)
    stimulus = plan(0, select, 1.2, delays=delays)
    rises = np.array([rise for rise, _, _ in stimulus.cycles])
    held = np.array([delay for _, delay, _ in stimulus.cycles])
    assert np.all(np.diff(rises) >= PERIOD - 1e-15)
    for value in delays:
        assert np.count_nonzero(held == value) >= 2


def test_plan_with_the_rule_loses_few_delays():
    stimulus = plan(1, "rule", 1.2)
    delays = np.array([delay for _, delay, _ in stimulus.cycles])
    counts = [np.count_nonzero(delays == value) for value in np.unique(delays)]
    assert len(counts) == 32 and sum(count >= 2 for count in counts) >= 28
    for rise, _, chosen in stimulus.cycles:
        assert chosen in (0, 1)


def test_each_sampler_is_caught_three_ui_after_its_decision():
    pairs, rising = handoffs()["sampler"]
    assert rising
    assert [data for data, _ in pairs] == ["q0", "q1", "q2", "q3"]
    for k, (_, clock) in enumerate(pairs):
        phase = int(clock.removeprefix("xdut.clock"))
        assert (phase - k) % 4 == 3


def test_handoff_deck_shunts_every_node_once():
    timing = SamplerTiming(500e-12, 450e-12, 200e-12, 150e-12, 100e-12, 1e-3)
    lines = deck(plan(0, "0", 1.2), timing, "header.spice", "cells.spice", "run.raw").splitlines()
    assert SHUNT == ".option rshunt=1e12"
    assert lines.count(SHUNT) == 1
    assert lines.index(SHUNT) < lines.index(".control")
    assert any(line.endswith(" rx_retimer") for line in lines)


def test_analyse_refuses_a_missing_probe():
    stimulus = plan(0, "0", 1.2)
    plot = {"time": np.linspace(0, 1e-9, 5), "v(ck)": np.zeros(5)}
    with pytest.raises(SweepError):
        analyse(plot, stimulus)


def test_supply_power_of_a_known_current():
    time = np.linspace(0, 4e-9, 401)
    current = np.where(time < 2e-9, -1e-3, -3e-3)
    plot = {"time": time, "i(vretimer)": current}
    assert supply_power(plot, 1.2, 0.0, 4e-9) == pytest.approx(2.4e-3, rel=1e-2)
    assert supply_power(plot, 1.2, 2.5e-9, 4e-9) == pytest.approx(3.6e-3, rel=1e-6)
    with pytest.raises(SweepError):
        supply_power({"time": time}, 1.2, 0.0, 4e-9)


# -----------------------------------------------------------------------------
# Sampler decisions
# -----------------------------------------------------------------------------

VDD = 1.2
LARGE = 0.3


def outcomes(decisions=DECISIONS, wrong_keeps=True):
    """q after each decision: small decisions that should keep q flip it
    where wrong_keeps is set, as the sampler does at 1 mV."""
    levels = []
    level = None
    for size, sign in decisions:
        want = int(sign > 0)
        if size == "small" and wrong_keeps and level == want:
            want = 1 - level
        levels.append(want)
        level = want
    return levels


def sampler_plot(delays, ramps, levels, decisions=DECISIONS, inputs=None, clocks=None):
    """Clock, q and inputs of a sampler whose decision n leaves q at
    levels[n], moving it delays[n] after clock edge n with a linear ramp of
    ramps[n]."""
    time = np.arange(0.0, FIRST_CLOCK + (len(decisions) - 0.3) * PERIOD, 1e-12)
    clock_edges = []
    for index in range(len(decisions) if clocks is None else clocks):
        rise = FIRST_CLOCK + index * PERIOD
        clock_edges += [(rise, 1), (rise + PERIOD / 2, 0)]
    clock_times, clock_values = edge_points(clock_edges, 0, VDD)
    clock = np.interp(time, clock_times, clock_values)

    q = np.full(time.shape, VDD * (1 - levels[0]))
    difference = np.zeros(time.shape)
    previous = 1 - levels[0]
    for index, (size, sign) in enumerate(decisions):
        if levels[index] != previous:
            moment = FIRST_CLOCK + index * PERIOD + delays[index]
            ramp = np.clip((time - moment) / ramps[index] + 0.5, 0, 1)
            later = time >= moment - ramps[index] / 2
            q[later] = VDD * (previous + (levels[index] - previous) * ramp)[later]
        previous = levels[index]
        value = inputs[index] if inputs is not None else sign * (SMALL_INPUT if size == "small" else LARGE)
        difference[time >= FIRST_CLOCK + (index - 0.4) * PERIOD] = value
    return {"time": time, "v(clk)": clock, "v(q)": q,
            "v(inp)": 0.4 + difference / 2, "v(inn)": 0.4 - difference / 2}


def small_rises_and_falls(levels):
    """Indices of the small decisions that move q up and down."""
    rises, falls = [], []
    for index in range(1, len(DECISIONS)):
        if DECISIONS[index][0] == "small" and levels[index] != levels[index - 1]:
            (rises if levels[index] else falls).append(index)
    return rises, falls


@pytest.mark.parametrize("order", [1, -1])
def test_sampler_timing_picks_the_slowest_small_and_fastest_large(order):
    levels = outcomes()
    rises, falls = small_rises_and_falls(levels)
    assert len(rises) >= 2 and len(falls) >= 2
    delays = [150e-12] * len(DECISIONS)
    for index, value in zip(rises, np.linspace(300e-12, 420e-12, len(rises))[::order]):
        delays[index] = value
    for index, value in zip(falls, np.linspace(350e-12, 380e-12, len(falls))[::order]):
        delays[index] = value
    large = [index for index, (size, _) in enumerate(DECISIONS) if size == "large" and index]
    for index, value in zip(large, np.linspace(160e-12, 240e-12, len(large))[::order]):
        delays[index] = value
    ramps = [60e-12] * len(DECISIONS)
    ramps[rises[0]] = 90e-12
    timing = sampler_timing(decision_times(sampler_plot(delays, ramps, levels), VDD))
    large_rises = [delays[i] for i in large if levels[i] > levels[i - 1]]
    large_falls = [delays[i] for i in large if levels[i] < levels[i - 1]]
    assert timing.slow_rise == pytest.approx(420e-12, abs=1.5e-12)
    assert timing.slow_fall == pytest.approx(380e-12, abs=1.5e-12)
    assert timing.fast_rise == pytest.approx(min(large_rises), abs=1.5e-12)
    assert timing.fast_fall == pytest.approx(min(large_falls), abs=1.5e-12)
    assert timing.edge == pytest.approx(90e-12, abs=4e-12)
    assert timing.small_input == pytest.approx(SMALL_INPUT, rel=1e-6)
    assert timing.small_wrong == 4 and timing.small_count == 8


def test_sampler_counts_right_keeps():
    levels = outcomes(wrong_keeps=False)
    timing = sampler_timing(decision_times(sampler_plot([300e-12] * len(DECISIONS),
                                                        [60e-12] * len(DECISIONS), levels), VDD))
    assert timing.small_wrong == 0
    assert timing.slow_rise == pytest.approx(300e-12, abs=1.5e-12)


def test_sampler_delay_follows_direction_and_speed():
    timing = SamplerTiming(500e-12, 450e-12, 200e-12, 150e-12, 100e-12, 1e-3)
    assert timing.delay(True, True) == 500e-12
    assert timing.delay(False, True) == 450e-12
    assert timing.delay(True, False) == 200e-12
    assert timing.delay(False, False) == 150e-12
    assert timing.figures()["sampler_slow_fall_ps"] == pytest.approx(450)


def test_sampler_refuses_a_wrong_large_decision():
    levels = outcomes()
    index = max(i for i, (size, _) in enumerate(DECISIONS) if size == "large")
    levels[index] = 1 - levels[index]
    plot = sampler_plot([300e-12] * len(DECISIONS), [60e-12] * len(DECISIONS), levels)
    with pytest.raises(SweepError):
        decision_times(plot, VDD)


def test_sampler_refuses_a_glitch():
    levels = outcomes()
    plot = sampler_plot([300e-12] * len(DECISIONS), [60e-12] * len(DECISIONS), levels)
    moment = FIRST_CLOCK + 2 * PERIOD + 500e-12
    pulse = (plot["time"] > moment) & (plot["time"] < moment + 100e-12)
    plot["v(q)"][pulse] = VDD - plot["v(q)"][pulse]
    with pytest.raises(SweepError):
        decision_times(plot, VDD)


def test_sampler_refuses_wrong_or_missing_inputs():
    levels = outcomes()
    delays, ramps = [300e-12] * len(DECISIONS), [60e-12] * len(DECISIONS)
    inputs = [sign * (SMALL_INPUT if size == "small" else LARGE) for size, sign in DECISIONS]
    inputs[2] = 2 * inputs[2]
    with pytest.raises(SweepError):
        sampler_timing(decision_times(sampler_plot(delays, ramps, levels, inputs=inputs), VDD))
    inputs[2] = -inputs[2] / 2
    with pytest.raises(SweepError):
        sampler_timing(decision_times(sampler_plot(delays, ramps, levels, inputs=inputs), VDD))
    plot = sampler_plot(delays, ramps, levels)
    del plot["v(inn)"]
    with pytest.raises(SweepError):
        decision_times(plot, VDD)
    with pytest.raises(SweepError):
        decision_times(sampler_plot(delays, ramps, levels, clocks=len(DECISIONS) - 2), VDD)
    with pytest.raises(SweepError):
        sampler_timing([])


def test_input_patterns_set_each_level_before_its_clock():
    small_times, small_values, large_times, large_values = input_patterns()
    for index, (size, sign) in enumerate(DECISIONS):
        clock = FIRST_CLOCK + index * PERIOD
        small = np.interp(clock - 100e-12, small_times, small_values)
        large = np.interp(clock - 100e-12, large_times, large_values)
        assert small == (sign if size == "small" else 0)
        assert large == (sign if size == "large" else 0)
        assert np.interp(clock + 200e-12, small_times, small_values) == small


def test_sampler_deck_scales_the_small_pattern_to_1_mv():
    text = sampler_deck(1.2, "header.spice", "cells.spice", "sampler.raw")
    assert "v(small)*0.001" in text
    assert "xsampler inp inn clk q qb vdd 0 sampler" in text
    amplifiers = [line for line in text.splitlines() if line.endswith(" rx_amp")]
    assert len(amplifiers) == 2


def test_sampler_outputs_move_by_the_sampler_delays():
    timing = SamplerTiming(500e-12, 450e-12, 200e-12, 150e-12, 100e-12, 1e-3)
    stimulus = plan(0, "0", 1.2)
    cards = "\n".join(sources(stimulus, timing))
    rises = np.array([rise for rise, _, _ in stimulus.cycles])
    for k in range(4):
        card = cards.split(f"vq{k} q{k}_source 0 pwl(")[1].split("\n+ )")[0]
        numbers = np.array([word for line in card.splitlines() for word in line.lstrip("+").split()],
                           dtype=float)
        times, values = numbers[0::2], numbers[1::2]
        launches = rises + k * UI
        seen = set()
        for index in range(1, len(times) - 1, 2):
            middle = (times[index] + times[index + 1]) / 2
            assert times[index + 1] - times[index] == pytest.approx(timing.edge)
            delay = middle - launches[launches < middle - 100e-12].max()
            rising = values[index + 1] > values[index]
            allowed = (500e-12, 200e-12) if rising else (450e-12, 150e-12)
            assert min(abs(delay - value) for value in allowed) < 0.1e-12
            seen.add(round(delay * 1e12))
        assert seen == {500, 200, 450, 150}
