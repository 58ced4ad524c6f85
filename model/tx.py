# =============================================================================
# tx.py  transmit driver as a Thevenin source with linear edges
# =============================================================================

import numpy as np
from scipy.optimize import brentq

CHARACTERISED_LOAD = 50.0     # the table's level and edges are taken into 50 ohm


def emf(table):
    """Open-circuit level of a one, from the level into 50 ohm."""
    return table.tx.level_50_v * (table.tx.rout_ohm + CHARACTERISED_LOAD) / CHARACTERISED_LOAD


def pad_time_constant(table):
    """The driver's resistance and 50 ohm in parallel, into one pad."""
    rout = table.tx.rout_ohm
    return rout * CHARACTERISED_LOAD / (rout + CHARACTERISED_LOAD) * table.pad.capacitance_f


def data_duty_s(table):
    """Falling edge delay less rising edge delay: a one lasts this much longer."""
    return table.tx.fall_delay_s - table.tx.rise_delay_s


def mean_delay_s(table):
    return (table.tx.rise_delay_s + table.tx.fall_delay_s) / 2


# -----------------------------------------------------------------------------
# Edge
# -----------------------------------------------------------------------------

def ramp_through_pole(time, ramp, tau):
    """Unit ramp of the given 0-100 % duration through a single pole."""
    time = np.asarray(time, dtype=float)
    positive = np.clip(time, 0, None)
    if tau <= 0:
        return np.clip(time / ramp, 0.0, 1.0)
    inside = (positive - tau * (1 - np.exp(-positive / tau))) / ramp
    after = 1 - tau / ramp * np.expm1(ramp / tau) * np.exp(-positive / tau)
    return np.where(time <= 0, 0.0, np.where(time <= ramp, inside, after))


def rise_20_80(ramp, tau):
    def at(level):
        return brentq(lambda t: ramp_through_pole(t, ramp, tau) - level, 0.0, ramp + 60 * tau + 1e-15)
    return at(0.8) - at(0.2)


def source_ramp(rise_20_80_s, tau):
    """0-100 % source ramp whose 20-80 % time behind the pole is rise_20_80_s."""
    floor = rise_20_80(1e-15, tau)
    if rise_20_80_s <= floor:
        raise ValueError(f"tx edge of {rise_20_80_s * 1e12:.1f} ps is faster than the pad's own "
                         f"{floor * 1e12:.1f} ps")
    return brentq(lambda ramp: rise_20_80(ramp, tau) - rise_20_80_s, 1e-15, 20 * rise_20_80_s)


def source_edge(table):
    """0-100 % ramp of the EMF that gives the table's mean 20-80 % edge at the pad."""
    return source_ramp((table.tx.rise_s + table.tx.fall_s) / 2, pad_time_constant(table))


def pulse_spectrum(frequency, width, edge, amplitude=1.0):
    """Pulse with linear 0-100 % edges and 50 % points at 0 and width."""
    frequency = np.asarray(frequency, dtype=float)
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-1j * np.pi * frequency * width))
