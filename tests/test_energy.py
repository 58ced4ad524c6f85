# =============================================================================
# test_energy.py  supply power and energy per bit
# =============================================================================

import numpy as np
import pytest

from wadiq.energy import average_power, energy_per_bit

VDD = 1.2
RUN = 4e-9
BIT_RATE = 2.56e9


def uneven_time():
    """Dense points in the first nanosecond, sparse after, as around edges."""
    return np.concatenate([np.linspace(0, 1e-9, 101), [2e-9, 3e-9, RUN]])


# -----------------------------------------------------------------------------
# Average power
# -----------------------------------------------------------------------------

def test_supply_delivering_current_draws_positive_power():
    time = uneven_time()
    assert average_power(time, np.full(time.size, -10e-3), VDD) == pytest.approx(12e-3, rel=1e-9)
    assert average_power(time, np.full(time.size, 10e-3), VDD) == pytest.approx(-12e-3, rel=1e-9)


def test_ramp_current_on_uneven_points():
    # A plain mean of the samples gives about 7 mW here, because most points sit early.
    time = uneven_time()
    current = -40e-3 * time / RUN
    assert average_power(time, current, VDD) == pytest.approx(24e-3, rel=1e-9)


def test_supply_voltage_per_point():
    # the mean of the product, not the product of the means (5.5 mW)
    time = np.linspace(0, RUN, 2001)
    volts = 1.0 + 0.2 * time / RUN
    current = -10e-3 * time / RUN
    assert average_power(time, current, volts) == pytest.approx(10e-3 * (0.5 + 0.2 / 3), rel=1e-4)


def test_average_power_rejects_missing_and_garbled_input():
    time = uneven_time()
    current = np.full(time.size, -10e-3)
    with pytest.raises(ValueError, match="current is missing"):
        average_power(time, None, VDD)
    with pytest.raises(ValueError, match="volts is missing"):
        average_power(time, current, None)
    with pytest.raises(ValueError, match="points"):
        average_power(time, current[:-1], VDD)
    garbled = current.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        average_power(time, garbled, VDD)
    with pytest.raises(ValueError, match="not sorted"):
        average_power(time[::-1], current, VDD)
    with pytest.raises(ValueError, match="positive interval"):
        average_power(time[:1], current[:1], VDD)


# -----------------------------------------------------------------------------
# Energy per bit
# -----------------------------------------------------------------------------

def test_energy_per_bit_shares_clock_lanes():
    # (20 + 5) mW of lane and 2 x 16 mW of clock over 16 lanes: 27 mW at 2.56 GT/s
    energy = energy_per_bit([20e-3, 5e-3], [16e-3, 16e-3], BIT_RATE)
    assert energy == pytest.approx(27e-3 / BIT_RATE, rel=1e-12)
    assert energy * 1e12 == pytest.approx(10.546875, rel=1e-9)


def test_energy_per_bit_lane_and_clock_not_interchangeable():
    assert energy_per_bit([32e-3], [25e-3], BIT_RATE) == pytest.approx((32e-3 + 25e-3 / 16) / BIT_RATE)
    assert energy_per_bit([25e-3], [32e-3], BIT_RATE) == pytest.approx((25e-3 + 32e-3 / 16) / BIT_RATE)
    assert energy_per_bit([25e-3], [32e-3], BIT_RATE, lanes_sharing_clock=8) == \
        pytest.approx((25e-3 + 32e-3 / 8) / BIT_RATE)


def test_energy_per_bit_rejects_missing_and_garbled_input():
    with pytest.raises(ValueError, match="lane_powers is missing"):
        energy_per_bit(None, [16e-3], BIT_RATE)
    with pytest.raises(ValueError, match="clock_powers"):
        energy_per_bit([20e-3], [], BIT_RATE)
    with pytest.raises(ValueError, match="NaN"):
        energy_per_bit([20e-3, np.nan], [16e-3], BIT_RATE)
    with pytest.raises(ValueError, match="sign of the supply current"):
        energy_per_bit([-20e-3], [16e-3], BIT_RATE)
    with pytest.raises(ValueError, match="bit_rate"):
        energy_per_bit([20e-3], [16e-3], 0.0)
    with pytest.raises(ValueError, match="lanes_sharing_clock"):
        energy_per_bit([20e-3], [16e-3], BIT_RATE, lanes_sharing_clock=0)
