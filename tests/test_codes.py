# =============================================================================
# test_codes.py  reference and delay codes from block runs
# =============================================================================

import numpy as np
import pytest

from wadiq import codes
from wadiq.spice import SimulationError, printed_values

UI = codes.UI
PERIOD = codes.PERIOD


def test_reference_code_is_nearest_the_middle():
    dac = np.arange(64) * 0.011
    assert codes.reference_code(0.44, 0.0, dac) == 20
    assert codes.reference_code(0.0, 0.44, dac) == 20
    assert codes.reference_code(0.22, 0.0, dac) == 10


def test_unwrapped_restores_whole_periods():
    true = np.array([1.1e-9, 1.4e-9, 1.7e-9, 2.0e-9])
    assert np.allclose(codes.unwrapped(true % PERIOD, PERIOD), true)


def test_centred_code_lands_on_a_whole_ui():
    table = [0, 256, 511]
    delays = [1000e-12, 1000e-12 + 256 * 2e-12, 1000e-12 + 511 * 2e-12]
    code = codes.centred_code(table, delays)
    delay = 1000e-12 + code * 2e-12
    assert abs((delay + UI / 2) % UI - UI / 2) <= 1e-12
    assert abs(code - 255.5) < UI / 2e-12


def test_centred_code_prefers_the_middle_in_both_orders():
    table = [0, 511]
    low_start = [4 * UI - 100 * 2e-12, 4 * UI + 411 * 2e-12]
    code = codes.centred_code(table, low_start)
    assert code in (100, 100 + int(round(UI / 2e-12)))
    assert abs(code - 255.5) <= UI / 4e-12
    high_start = [4 * UI - 400 * 2e-12, 4 * UI + 111 * 2e-12]
    code = codes.centred_code(table, high_start)
    assert abs(code - 400) <= 1 or abs(code - (400 - round(UI / 2e-12))) <= 1


def test_segment_delays_pairs_each_window_with_the_edge_before():
    later = np.array([1.30e-9, 2.90e-9, 4.45e-9])
    earlier = np.array([1.0e-9, 2.5625e-9, 4.125e-9])
    delays = codes.segment_delays([1.2e-9, 2.7e-9, 4.2e-9], [1.5e-9, 3.0e-9, 4.6e-9], later, earlier)
    assert np.allclose(delays, [0.30e-9, 0.3375e-9, 0.325e-9])


def test_segment_delays_fails_without_an_edge():
    with pytest.raises(SimulationError):
        codes.segment_delays([1e-9], [2e-9], np.array([3e-9]), np.array([0.5e-9]))
    with pytest.raises(SimulationError):
        codes.segment_delays([1e-9], [2e-9], np.array([1.5e-9]), np.array([1.8e-9]))


def test_rising_crossings_ignore_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(codes.rising_crossings(time, wave, 0.25), [0.25, 2.25])


def test_printed_values_reads_only_name_equals_number():
    text = "pad_high = 4.3e-01\nv(vref) = 1\nvref_3 = -2.5e-2\nnoise line\npad_high = 0.5\n"
    values = printed_values(text)
    assert values == {"pad_high": 0.5, "vref_3": -0.025}


def test_corner_needs_the_signoff_environment(monkeypatch, tmp_path):
    from wadiq.spice import corner_from_environment
    for name in ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        monkeypatch.setenv(name, "1")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SimulationError):
        corner_from_environment()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SimulationError):
        corner_from_environment()
