# =============================================================================
# test_model_waveform.py  model waveforms at the pad and amplifier output
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from model.channel import lane_responses
from model.parameters import load
from model.port import UI
from model.waveform import waveforms
from wadiq.eye import eye_opening
from wadiq.prbs import prbs7

CASE = Path(__file__).parent / "cases" / "model_table_typical.json"


@pytest.fixture(scope="module")
def table():
    return load(CASE)


def test_one_bit_gives_the_pulse(table):
    bits = np.zeros(40, dtype=int)
    bits[5] = 1
    quiet = [np.zeros(40, dtype=int)] * 2
    result = waveforms(table, bits, quiet, 80e-12, 20, start=1e-9)
    responses = lane_responses(table)
    probe = 1e-9 + 5 * UI + np.array([0.3, 1.0, 1.7]) * UI
    expected = np.interp(probe - 1e-9 - 5 * UI, responses.time, responses.pulse)
    assert np.allclose(np.interp(probe, result.time, result.pad), expected, atol=1e-3)
    assert result.reference_v == pytest.approx(table.ref_dac.levels_v[20])


def test_neighbour_arrives_with_its_lag(table):
    quiet = np.zeros(40, dtype=int)
    one = quiet.copy()
    one[5] = 1
    early = waveforms(table, quiet, [one, quiet], 0.0, 20)
    late = waveforms(table, quiet, [one, quiet], 100e-12, 20)
    shift = late.time[np.argmax(late.pad)] - early.time[np.argmax(early.pad)]
    assert shift == pytest.approx(100e-12, abs=2 * UI / 64)


def test_amplifier_output_is_clipped_and_centred(table):
    bits = prbs7(400, 0x7F)
    neighbours = [prbs7(400, 0x15), prbs7(400, 0x4B)]
    result = waveforms(table, bits, neighbours, 80e-12, 19)
    assert np.max(np.abs(result.amp)) < table.rx_amp.swing_v
    pad = eye_opening(result.time, result.pad, UI, bits, 0.0, 64, 1e-12)
    amp = eye_opening(result.time, result.amp, UI, bits, 0.0, 64, 1e-12)
    assert 0.38 < pad.height < 0.44 and pad.width > 0.95
    assert amp.height > 2 * pad.height and amp.width > 0.9


def test_garbled_inputs(table):
    with pytest.raises(ValueError, match="bits"):
        waveforms(table, [0, 2, 1], [[0], [0]], 0.0, 20)
    with pytest.raises(ValueError, match="both neighbours"):
        waveforms(table, [0, 1], [[0, 1]], 0.0, 20)
    with pytest.raises(ValueError, match="ref_code"):
        waveforms(table, [0, 1], [[0, 1], [1, 0]], 0.0, 64)


def test_eyes_at_pad_and_amplifier(table):
    from model.waveform import eyes

    bits = prbs7(300, 0x7F)
    pad, amp = eyes(table, bits, [prbs7(300, 0x15), prbs7(300, 0x4B)], 80e-12, 19)
    assert pad.width > amp.width > 0.9
    assert amp.latency in (0, 1) and pad.latency == 0
