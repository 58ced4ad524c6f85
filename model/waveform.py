# =============================================================================
# waveform.py  model waveforms at the receiver pad and rx_amp output
# =============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve

from model import parameters, rx
from model.channel import lane_responses
from model.port import UI

SUPPORT = 1e-6


@dataclass
class Waveforms:
    time: np.ndarray       # s, bit 0's EMF leaves at start
    pad: np.ndarray        # V at the data lane's receiver pad
    amp: np.ndarray        # V, rx_amp differential output
    reference_v: float


def _bits(name, values):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isin(values, (0, 1))):
        raise ValueError(f"{name}: need a non-empty stream of 0 and 1")
    return values.astype(float)


def _train(bits, per_ui, length):
    """Unit impulses at the start of every bit, one sample each."""
    train = np.zeros(length)
    train[np.arange(bits.size) * per_ui] = bits
    return train


def waveforms(table, bits, neighbour_bits, neighbour_lag_s, ref_code, start=0.0, per_ui=64):
    """Pad voltage and amplifier output of the data lane for its own bits and
    the bits of its two neighbours, which start neighbour_lag_s later."""
    if not hasattr(table, "tx"):
        table = parameters.load(table)
    bits = _bits("bits", bits)
    if len(neighbour_bits) != 2:
        raise ValueError("neighbour_bits: need the streams of both neighbours")
    neighbours = [_bits(f"neighbour {index}", values) for index, values in enumerate(neighbour_bits)]
    if not 0 <= ref_code < table.ref_dac.levels_v.size:
        raise ValueError("ref_code outside the reference DAC")

    responses = lane_responses(table)
    front = rx.sampler_input(table, responses)
    step = UI / per_ui

    # kernels over the span where any response is alive, lags included
    waves = np.vstack([responses.pulse, responses.neighbours, front.pulse, front.neighbours])
    alive = responses.time[np.any(np.abs(waves) > SUPPORT * np.max(np.abs(waves)), axis=0)]
    lag = max(0.0, neighbour_lag_s)
    kernel_time = np.arange(alive[0] + min(0.0, neighbour_lag_s), alive[-1] + lag + step, step)
    length = max(bits.size, *(values.size for values in neighbours)) * per_ui
    count = length + kernel_time.size - 1
    time = start + kernel_time[0] + np.arange(count) * step

    def sum_of(pulse, values, lag=0.0):
        shaped = np.interp(kernel_time - lag, responses.time, pulse, 0.0, 0.0)
        return fftconvolve(_train(values, per_ui, length), shaped)

    pad = sum_of(responses.pulse, bits)
    line = sum_of(front.pulse, bits)
    for index, values in enumerate(neighbours):
        pad += sum_of(responses.neighbours[index], values, neighbour_lag_s)
        line += sum_of(front.neighbours[index], values, neighbour_lag_s)
    reference = float(rx.reference(table, ref_code))
    return Waveforms(time, pad, rx.amp_output(table, line - reference), reference)


def eyes(table, bits, neighbour_bits, neighbour_lag_s, ref_code, max_latency=64, step=1e-12):
    """Eyes of the model at the pad and at rx_amp's output, measured as the
    lane bench measures the transistor lane's."""
    from wadiq.eye import eye_opening

    result = waveforms(table, bits, neighbour_bits, neighbour_lag_s, ref_code)
    return tuple(eye_opening(result.time, wave, UI, np.asarray(bits), 0.0, max_latency, step)
                 for wave in (result.pad, result.amp))
