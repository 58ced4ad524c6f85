# =============================================================================
# clock.py  clock lanes, delay lines and phase buffer
# =============================================================================

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import tx
from model.port import DELAY_CODES, PERIOD, RESET_REF, UI

_LINES = {}

# Rising edges of the forwarded clocks in UI after the start of data bit 0,
# as the TX sends them: I = 1100 and Q = 0110 on the phases at 45 degrees.
I_RISE = 0.5
Q_RISE = 1.5
HIGH   = 2.0


# -----------------------------------------------------------------------------
# Drift
# -----------------------------------------------------------------------------

def drift_factors(table, vdd, temp):
    """Relative clock-path and data-path delays at (vdd, temp) against the
    table's own corner."""
    volts = vdd - table.corner.vdd
    kelvin = temp - table.corner.temp
    clock = 1 + table.drift.clock_per_volt * volts + table.drift.clock_per_kelvin * kelvin
    data = 1 + table.drift.data_per_volt * volts + table.drift.data_per_kelvin * kelvin
    return clock, data


# -----------------------------------------------------------------------------
# Clock lane
# -----------------------------------------------------------------------------

def running(table, code):
    """True where the clock lane's reference lies inside the received swing."""
    low, high = table.clock_lane.running_codes
    code = np.asarray(code)
    return (code >= low) & (code <= high)


def ck_delays(table, code):
    """Pad to ck_i delays of the rising and falling edge at a reference code.
    A higher reference crosses a rising edge later and a falling one earlier,
    so the duty change is split evenly between the two."""
    change = table.clock_lane.duty_per_code_s * (np.asarray(code, dtype=float) - RESET_REF)
    return table.clock_lane.pad_to_ck_rise_s - change / 2, table.clock_lane.pad_to_ck_fall_s + change / 2


def pad_edges(table):
    """Rising and falling pad crossings of clock I and Q in one period, in
    seconds after data bit 0's mean pad crossing."""
    rise_lead = table.tx.rise_delay_s - tx.mean_delay_s(table)
    rises = np.array([I_RISE, Q_RISE]) * UI + rise_lead
    falls = rises + HIGH * UI + table.tx.clock_duty_s
    return rises, falls


# -----------------------------------------------------------------------------
# Delay line and phase buffer
# -----------------------------------------------------------------------------

def code_delay(table, code):
    """Extra delay of a delay-line code over code 0. Every node's load
    follows the code value, so the delay is a smooth function of it: a
    monotone cubic through the characterised knots. The bits' own weights
    do not add up, because a slower edge sees more of each load."""
    key = (tuple(table.delay_line.knot_codes), table.delay_line.knot_delays_s.tobytes())
    if key not in _LINES:
        _LINES[key] = PchipInterpolator(np.array(key[0], dtype=float), table.delay_line.knot_delays_s)
    return _LINES[key](np.asarray(code, dtype=float))


def line_range(table):
    return float(code_delay(table, DELAY_CODES - 1))


def sampling_phases(table, i_code, q_code, clock_ref_i, clock_ref_q, q_skew=0.0, vdd=None, temp=None):
    """Instants of ph0 to ph3 (rising, at the samplers) in one period and the
    rising edge of rxclk320 at the retimer, in seconds after data bit 0's mean
    pad crossing. Arrays broadcast over lanes; the last axis is the sampler."""
    clock, _ = drift_factors(table, table.corner.vdd if vdd is None else vdd,
                             table.corner.temp if temp is None else temp)
    rises, falls = pad_edges(table)
    rise_i, fall_i = ck_delays(table, clock_ref_i)
    rise_q, fall_q = ck_delays(table, clock_ref_q)
    line_i = table.delay_line.base_s + code_delay(table, i_code)
    line_q = table.delay_line.base_s + code_delay(table, q_code)
    offsets = table.phase_buffer.offsets_s
    q_skew = np.asarray(q_skew, dtype=float)

    phases = np.stack(np.broadcast_arrays(
        rises[0] + clock * (rise_i + line_i + offsets[0]),
        rises[1] + q_skew + clock * (rise_q + line_q + offsets[1]),
        falls[0] + clock * (fall_i + line_i + offsets[2]),
        falls[1] + q_skew + clock * (fall_q + line_q + offsets[3])), axis=-1)
    rxclk = rises[0] + clock * (rise_i + table.divider.ck_to_rxclk_s)
    return phases, np.broadcast_to(rxclk, phases.shape[:-1])


def sampling_instants(table, *arguments, **keywords):
    """Effective sampling instants of the four samplers."""
    phases, rxclk = sampling_phases(table, *arguments, **keywords)
    return phases + table.sampler.aperture_s, rxclk


def data_shift(table, vdd, temp):
    """Extra data-path delay at (vdd, temp)."""
    _, data = drift_factors(table, vdd, temp)
    return table.data_path.pad_to_amp_s * (data - 1)


def wrap(value, period=PERIOD):
    return np.mod(value, period)
