# =============================================================================
# test_delaypair.py  delay-pair code schedule and figures
# =============================================================================

import numpy as np
import pytest

from wadiq import delaypair
from wadiq.delaypair import (CLEARANCE, CODES, PERIOD, UI, Estimate, Slot, check_clearance,
                             code_sources, defines_pair, line_delays, line_figures, pair_figures,
                             schedule, step_statistics, switched_cells)
from wadiq.spice import SimulationError

CODE_LIST = list(range(CODES))
BASE = 1.2e-9
STEP = 2.5e-12
SLOW = Estimate(buffer=0.3e-9, low=1.2e-9, high=2.5e-9)


def linear_table(step=STEP):
    return BASE + step * np.arange(CODES)


# -----------------------------------------------------------------------------
# Figures of a known delay table
# -----------------------------------------------------------------------------

def test_linear_table():
    figures = line_figures(CODE_LIST, linear_table())
    assert figures["range_ui"] == pytest.approx(511 * STEP / UI, rel=1e-9)
    assert figures["range_ui"] == pytest.approx(3.2704, abs=1e-4)
    assert figures["step_max_ps"] == pytest.approx(2.5, abs=1e-9)
    assert figures["nonmonotonic_steps"] == 0


def test_flat_and_falling_steps_are_counted():
    delays = linear_table()
    delays[100:] -= STEP
    delays[300:] -= STEP + 1e-12
    delays[301:] += 16e-12 - STEP
    assert np.diff(delays)[[99, 299, 300]] == pytest.approx([0, -1e-12, 16e-12], abs=1e-18)
    figures = line_figures(CODE_LIST, delays)
    assert figures["nonmonotonic_steps"] == 2
    assert figures["step_max_ps"] == pytest.approx(16.0, abs=1e-6)


def test_falling_line_has_negative_range():
    figures = line_figures(CODE_LIST, linear_table()[::-1])
    assert figures["range_ui"] < 0
    assert figures["nonmonotonic_steps"] == CODES - 1


@pytest.mark.parametrize("short_line", ["i", "q"])
def test_pair_takes_the_worse_line(short_line):
    short = linear_table(2.0e-12)
    steep = linear_table(2.5e-12)
    steep[200] += 5e-12
    steep[201:] += 5e-12
    delays = {"i": short, "q": steep} if short_line == "i" else {"i": steep, "q": short}
    figures = pair_figures(CODE_LIST, delays["i"], delays["q"])
    assert figures["range_ui"] == pytest.approx(511 * 2.0e-12 / UI, rel=1e-9)
    assert figures["step_max_ps"] == pytest.approx(7.5, abs=1e-6)
    assert figures["lines"][short_line]["step_max_ps"] == pytest.approx(2.0, abs=1e-6)


def test_pair_adds_the_nonmonotonic_steps_and_signs_the_skew():
    delays_i = linear_table()
    delays_q = linear_table() + 1.5e-12
    delays_i[10] = delays_i[9]
    delays_q[20] = delays_q[19]
    delays_q[30] = delays_q[29]
    figures = pair_figures(CODE_LIST, delays_i, delays_q)
    assert figures["nonmonotonic_steps"] == 3
    assert figures["iq_skew_mean_ps"] > 0
    late_q = pair_figures(CODE_LIST, linear_table(), linear_table() - 3e-12)
    assert late_q["iq_skew_mean_ps"] == pytest.approx(-3.0, abs=1e-6)
    assert late_q["iq_skew_max_ps"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("delays, codes", [
    (None, CODE_LIST),
    (linear_table()[:-1], CODE_LIST),
    (np.r_[linear_table()[:-1], np.nan], CODE_LIST),
    (linear_table(), CODE_LIST[::-1]),
    (linear_table(), CODE_LIST[:-1]),
])
def test_missing_or_garbled_table_fails(delays, codes):
    with pytest.raises(ValueError):
        line_figures(codes, delays)


# -----------------------------------------------------------------------------
# Code schedule
# -----------------------------------------------------------------------------

def test_switched_cells():
    assert switched_cells(0, 1) == 0
    assert switched_cells(3, 4) == 1
    assert switched_cells(15, 16) == 7
    assert switched_cells(255, 256) == 127
    assert switched_cells(511, 0) == 127


def test_schedule_periods_and_changes():
    fast = Estimate(buffer=0.2e-9, low=0.6e-9, high=1.5e-9)
    slots = schedule(range(14, 19), fast)
    periods = [round((after.edge - before.edge) / PERIOD) for before, after in zip(slots, slots[1:])]
    assert periods == [2, 3, 2, 2]
    assert slots[0].change is None
    for before, slot in zip(slots, slots[1:]):
        expected = before.edge + fast.buffer + fast.delay(before.code) + CLEARANCE
        assert slot.change == pytest.approx(expected, abs=1e-15)
        assert before.edge < slot.change < slot.edge


def test_slow_line_gets_a_longer_slot():
    slow = Estimate(buffer=0.3e-9, low=2.5e-9, high=3.5e-9)
    slots = schedule([300, 301], slow)
    assert round((slots[1].edge - slots[0].edge) / PERIOD) == 3
    assert round((schedule([300, 301], SLOW)[1].edge - schedule([300, 301], SLOW)[0].edge) / PERIOD) == 2


@pytest.mark.parametrize("codes", [[], [0, 512], [-1, 0]])
def test_schedule_rejects_bad_codes(codes):
    with pytest.raises(ValueError):
        schedule(codes, SLOW)


def bus_waveform(lines, name, times):
    """One code_sources card evaluated at the given times."""
    start = next(index for index, line in enumerate(lines) if line.startswith(f"b{name} "))
    terms = [lines[start].split("v = ", 1)[1]]
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        terms.append(line[2:])
    times = np.asarray(times, dtype=float)
    return np.broadcast_to(eval(" ".join(terms), {"tanh": np.tanh, "time": times}), times.shape)


def test_code_sources_switch_at_the_changes():
    slots = [Slot(1, None, 5e-9), Slot(2, 7e-9, 8e-9), Slot(3, 10e-9, 11e-9)]
    lines = code_sources("code_i", slots, 0.0, 1.2)
    probe = [6.9e-9, 7e-9, 7.1e-9, 9.9e-9, 10.1e-9]
    assert bus_waveform(lines, "code_i0", probe) == pytest.approx([1.2, 0.6, 0, 0, 1.2], abs=1e-3)
    assert bus_waveform(lines, "code_i1", probe) == pytest.approx([0, 0.6, 1.2, 1.2, 1.2], abs=1e-3)
    assert bus_waveform(lines, "code_i2", probe) == pytest.approx([0] * 5, abs=1e-9)
    shifted = code_sources("code_q", slots, PERIOD / 4, 1.2)
    assert bus_waveform(shifted, "code_q1", [7e-9 + PERIOD / 4]) == pytest.approx([0.6], abs=1e-3)
    fine = np.arange(6.9e-9, 7.1e-9, 0.01e-12)
    rise = bus_waveform(lines, "code_i1", fine)
    edge = fine[np.argmax(rise > 0.9 * 1.2)] - fine[np.argmax(rise > 0.1 * 1.2)]
    assert edge == pytest.approx(delaypair.CODE_EDGE, abs=0.1e-12)


def test_defines_pair(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt delay_line in out\n.ends\n")
    assert not defines_pair(netlist)
    netlist.write_text("* extracted\n.SUBCKT delay_pair in_i in_q\n.ends\n")
    assert defines_pair(netlist)


# -----------------------------------------------------------------------------
# Delays from waveforms
# -----------------------------------------------------------------------------

VDD = 1.2
EDGE = 40e-12


def square(time, rises, high=PERIOD / 2):
    """High for the given time after each rise, with linear EDGE-long edges."""
    corners_time, corners_volts = [time[0]], [0.0]
    for rise in rises:
        corners_time += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
        corners_volts += [0.0, VDD, VDD, 0.0]
    corners_time.append(time[-1])
    corners_volts.append(0.0)
    return np.interp(time, corners_time, corners_volts)


def synthetic_run(codes, table, estimate, swallow=False, settling=0.0, offset=0.0):
    """Clock edges at every period, each delayed by the table value of the
    code in force when it left the source. The phase output stays high 30 ps
    longer than its input, so a falling-edge delay differs from the rising one."""
    slots = schedule(codes, estimate)
    stop = slots[-1].edge + 4 * PERIOD
    time = np.arange(0.0, stop, 1e-12)
    sources = delaypair.START + offset + PERIOD * np.arange(int((stop - delaypair.START) / PERIOD))
    inputs = sources + estimate.buffer
    code_of_edge = []
    for source in sources:
        earlier = [slot for slot in slots if slot.change is None or slot.change + offset <= source]
        code_of_edge.append(earlier[-1].code)
    delays = np.array([table[code] for code in code_of_edge])
    first = int(np.searchsorted(inputs, slots[0].edge + offset))
    delays[first - 1] += settling
    outputs = inputs + delays
    if swallow:
        outputs = outputs[1:]
    return time, square(time, inputs), square(time, outputs, PERIOD / 2 + 30e-12), slots


def test_line_delays_known_answer():
    table = linear_table() + 0.3e-12 * (np.arange(CODES) % 4)
    codes = list(range(250, 262))
    time, clock, phase, slots = synthetic_run(codes, table, SLOW)
    delays, arrivals = line_delays(time, clock, phase, VDD / 2, slots, SLOW, 0.0)
    assert delays == pytest.approx(table[codes], abs=0.05e-12)
    check_clearance(slots, arrivals, 0.0)


def test_line_delays_of_the_quarter_period_line():
    table = linear_table()
    codes = list(range(500, 505))
    time, clock, phase, slots = synthetic_run(codes, table, SLOW, offset=PERIOD / 4)
    delays, _ = line_delays(time, clock, phase, VDD / 2, slots, SLOW, PERIOD / 4)
    assert delays == pytest.approx(table[codes], abs=0.05e-12)


def test_line_delays_after_a_swallowed_pulse():
    table = linear_table()
    codes = list(range(400, 404))
    time, clock, phase, slots = synthetic_run(codes, table, SLOW, swallow=True)
    delays, _ = line_delays(time, clock, phase, VDD / 2, slots, SLOW, 0.0)
    assert delays == pytest.approx(table[codes], abs=0.05e-12)


def test_unsettled_start_fails():
    time, clock, phase, slots = synthetic_run([100, 101], linear_table(), SLOW, settling=1e-12)
    with pytest.raises(SimulationError, match="settling"):
        line_delays(time, clock, phase, VDD / 2, slots, SLOW, 0.0)


def test_missing_phase_edges_fail():
    time, clock, phase, slots = synthetic_run([100, 101, 102], linear_table(), SLOW)
    with pytest.raises(SimulationError):
        line_delays(time, clock, np.zeros_like(phase), VDD / 2, slots, SLOW, 0.0)
    cut = time < slots[-1].edge
    with pytest.raises(SimulationError):
        line_delays(time[cut], clock[cut], phase[cut], VDD / 2, slots, SLOW, 0.0)


def test_garbled_waveform_fails():
    time, clock, phase, slots = synthetic_run([100, 101], linear_table(), SLOW)
    phase[len(phase) // 2] = np.nan
    with pytest.raises(ValueError):
        line_delays(time, clock, phase, VDD / 2, slots, SLOW, 0.0)
    with pytest.raises(ValueError):
        line_delays(time[::-1], clock, phase, VDD / 2, slots, SLOW, 0.0)


def test_early_code_change_fails():
    slots = [Slot(10, None, 5e-9), Slot(11, 7e-9, 8e-9)]
    check_clearance(slots, np.array([7.03e-9, 9e-9]), 0.0)
    with pytest.raises(SimulationError, match="before the edge"):
        check_clearance(slots, np.array([7.05e-9, 9e-9]), 0.0)


# -----------------------------------------------------------------------------
# Step counts from the ngspice log
# -----------------------------------------------------------------------------

def test_step_statistics():
    log = ("No. of Data Rows : 41586\n"
           "Transient iterations = 165212\n"
           "Transient timepoints = 41586\n"
           "Rejected timepoints = 3\n")
    assert step_statistics(log) == {"points": 41586, "rejected": 3, "iterations": 165212}
    assert step_statistics("Transient timepoints = 10\n") is None
