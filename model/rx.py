# =============================================================================
# rx.py  reference DAC, receive amplifier and samplers
# =============================================================================

from dataclasses import dataclass

import numpy as np

from model import tx
from model.port import SAMPLERS, UI
from wadiq.errors import crossing_times

OFFSET_SIGMA_V   = 8.3e-3     # the specification's 25 mV at 3 sigma
BATHTUB_OFFSET_V = 25e-3
OFFSET_SEED      = 83
STEP_BITS        = 32         # a one this long stands in for a step


# -----------------------------------------------------------------------------
# ref_dac
# -----------------------------------------------------------------------------

def reference(table, code):
    """ref_dac output at each code."""
    return table.ref_dac.levels_v[np.asarray(code, dtype=int)]


# -----------------------------------------------------------------------------
# rx_amp
# -----------------------------------------------------------------------------

def amp_shape(table, frequency):
    """The amplifier's two poles at unit DC gain."""
    first, second = table.rx_amp.poles_hz
    frequency = np.asarray(frequency, dtype=float)
    return 1 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def amp_output(table, line_minus_reference):
    """Differential output of the filtered input less the reference, with
    gain and a soft clip at the largest output."""
    swing = table.rx_amp.swing_v
    return swing * np.tanh(table.rx_amp.gain * np.asarray(line_minus_reference) / swing)


# -----------------------------------------------------------------------------
# Samplers
# -----------------------------------------------------------------------------

def sampler_offsets(lanes, seed=OFFSET_SEED):
    """Input-referred offset of each sampler with its share of rx_amp, drawn
    once and held as a threshold shift."""
    generator = np.random.default_rng(seed)
    return generator.normal(0.0, OFFSET_SIGMA_V, size=(lanes, SAMPLERS))


# -----------------------------------------------------------------------------
# Pulses at the sampler input
# -----------------------------------------------------------------------------

@dataclass
class SamplerInput:
    """Line-referred pulses after rx_amp's poles, on the channel's time grid,
    with the data path's delay made equal to the table's."""
    time: np.ndarray
    pulse: np.ndarray           # the lane's own one-UI pulse
    neighbours: np.ndarray      # 2 x time, lines 1 and 3
    pad_crossing_s: float       # EMF 50 % to pad 50 % of a step
    pole_delay_s: float         # pad 50 % to amplifier 50 % of the poles alone
    extra_delay_s: float        # added so the total matches pad_to_amp_s


def _rising_crossing(time, wave):
    """First crossing of half the level that a long one settles to."""
    level = wave[np.searchsorted(time, STEP_BITS * UI * 0.9)] / 2
    later = time > 0
    found = crossing_times(time[later], wave[later], level, "rising")
    if not found.size:
        raise ValueError("a long one never reaches half its level")
    return float(found[0])


def sampler_input(table, responses):
    frequency = responses.frequency
    shape = amp_shape(table, frequency)

    step_spectrum = tx.pulse_spectrum(frequency, STEP_BITS * UI, responses.edge, 1.0)
    pad_step = responses.waveform(responses.transfer[:, 1] * step_spectrum)
    amp_step = responses.waveform(responses.transfer[:, 1] * step_spectrum * shape)
    pad_crossing = _rising_crossing(responses.time, pad_step)
    pole_delay = _rising_crossing(responses.time, amp_step) - pad_crossing
    extra = table.data_path.pad_to_amp_s - pole_delay

    filtered = (responses.transfer * (responses.spectrum * shape
                                      * np.exp(-2j * np.pi * frequency * extra))[:, None])
    volts = responses.waveform(filtered)
    return SamplerInput(responses.time, volts[:, 1], np.stack([volts[:, 0], volts[:, 2]]),
                        pad_crossing, pole_delay, extra)
