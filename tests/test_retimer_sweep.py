# =============================================================================
# test_retimer_sweep.py  retimer sweep measurements and rule
# =============================================================================

import numpy as np
import pytest

from wadiq.retimer_sweep import (PERIOD, SELECT_HIGH, SELECT_LOW, STEP, Capture, SweepError,
                                 analyse, crossings, edge_points, edge_select, margins, plan,
                                 summary, supply_power)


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


def test_plan_with_the_rule_loses_few_delays():
    stimulus = plan(1, "rule", 1.2)
    delays = np.array([delay for _, delay, _ in stimulus.cycles])
    counts = [np.count_nonzero(delays == value) for value in np.unique(delays)]
    assert len(counts) == 32 and sum(count >= 2 for count in counts) >= 28
    for rise, _, chosen in stimulus.cycles:
        assert chosen in (0, 1)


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
