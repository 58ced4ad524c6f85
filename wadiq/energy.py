# =============================================================================
# energy.py  supply power and energy per bit
# =============================================================================

import numpy as np

from wadiq.errors import checked_series, checked_time


def average_power(time, current, volts):
    """Mean power drawn from a supply over the run, in watts.

    ngspice gives a source's current as flowing into its plus node, so a
    supply that delivers power shows a negative current. The power drawn is
    therefore -v * i, averaged by trapezoids on the simulator's own time
    points. volts is the supply voltage, a number or one value per point."""
    time = checked_time(time)
    current = checked_series("current", current, time.size)
    if volts is None:
        raise ValueError("volts is missing")
    if np.ndim(volts) == 0:
        volts = np.full(time.size, float(volts))
    volts = checked_series("volts", volts, time.size)

    drawn = -volts * current
    return float(np.trapezoid(drawn, time) / (time[-1] - time[0]))


def energy_per_bit(lane_powers, clock_powers, bit_rate, lanes_sharing_clock=16):
    """Energy per bit of one lane in joules, the clock lanes' power shared
    over the lanes that use them."""
    lane = checked_powers("lane_powers", lane_powers)
    clock = checked_powers("clock_powers", clock_powers)
    if not bit_rate > 0:
        raise ValueError("bit_rate must be positive")
    if isinstance(lanes_sharing_clock, bool) or not isinstance(lanes_sharing_clock, (int, np.integer)) \
            or lanes_sharing_clock < 1:
        raise ValueError("lanes_sharing_clock must be a whole number of at least 1")

    return (lane.sum() + clock.sum() / lanes_sharing_clock) / bit_rate


def checked_powers(name, powers):
    """Powers drawn from supplies in watts. A negative one raises, because it
    usually means the ngspice current was used without its sign flipped."""
    if powers is None:
        raise ValueError(f"{name} is missing")
    powers = checked_series(name, np.atleast_1d(np.asarray(powers, dtype=float)))
    if np.any(powers < 0):
        raise ValueError(f"{name} holds a negative power, check the sign of the supply current")
    return powers
