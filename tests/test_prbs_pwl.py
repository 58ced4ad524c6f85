# =============================================================================
# test_prbs_pwl.py  PRBS-7 generator and PWL sources
# =============================================================================

import numpy as np
import pytest

from wadiq.prbs import PRBS7_PERIOD, prbs7, to_bytes
from wadiq.pwl import bit_points, pwl_source


def test_prbs7_period_and_balance():
    bits = prbs7(2 * PRBS7_PERIOD)
    assert np.array_equal(bits[:PRBS7_PERIOD], bits[PRBS7_PERIOD:])
    assert bits[:PRBS7_PERIOD].sum() == 64
    for shift in range(1, PRBS7_PERIOD):
        assert not np.array_equal(bits[:PRBS7_PERIOD], np.roll(bits[:PRBS7_PERIOD], shift))


def test_prbs7_recurrence():
    bits = prbs7(300, seed=0x15)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_to_bytes_first_bit_in_bit0():
    bytes_ = to_bytes([1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 1])
    assert bytes_.shape == (2, 8)
    assert list(bytes_[1][:3]) == [0, 1, 1]


def test_bit_points_edges_centred_on_boundaries():
    times, values = bit_points([0, 1, 1, 0], period=100e-12, edge=40e-12, low=0.0, high=0.5)
    assert np.allclose(times, [0, 80e-12, 120e-12, 280e-12, 320e-12])
    assert list(values) == [0.0, 0.0, 0.5, 0.5, 0.0]


def test_bit_points_rejects_bad_edge():
    with pytest.raises(ValueError):
        bit_points([0, 1], period=100e-12, edge=0.0, low=0, high=1)


def test_pwl_source_card():
    card = pwl_source("vdata", "a", "0", [0.0, 1e-9], [0.0, 1.2], per_line=1)
    assert card.splitlines()[0] == "vdata a 0 pwl("
    assert card.splitlines()[-1] == "+ )"
    assert "+ 1.000000000e-09 1.2" in card
