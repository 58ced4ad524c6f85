# =============================================================================
# eye.py  statistical eye and bathtub at the sampler input
# =============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from model.port import UI

TARGET_RATE  = 1e-12
JITTER_RMS   = 2e-12          # random jitter of the sampling instant
PHASES       = 256            # sampling phases per UI
FINE         = 16             # finer points per phase for the jitter
RESOLUTION   = 20e-6          # V, finest grid of the ISI distribution
MAX_BINS     = 4096           # the grid coarsens to keep within this
SUPPORT      = 1e-5           # cursors below this share of the peak are dropped
FLOOR        = 1e-300
KERNEL_SIGMAS = 9             # Gaussian kernel kept to this many sigma


# -----------------------------------------------------------------------------
# Cursors
# -----------------------------------------------------------------------------

def cursors_at(time, pulse, phase, lag=0.0, ui=UI, support=None):
    """Values of a one-UI pulse that reach a decision taken phase seconds
    after the start of the wanted bit, one per earlier (m > 0) or later
    (m < 0) bit, from a source lag seconds late. Returns m and the values."""
    peak = np.max(np.abs(pulse)) if support is None else support
    kept = np.flatnonzero(np.abs(pulse) > SUPPORT * peak)
    if kept.size == 0:
        return np.zeros(0, dtype=int), np.zeros(0)
    first = int(np.floor((time[kept[0]] - phase + lag) / ui))
    last = int(np.ceil((time[kept[-1]] - phase + lag) / ui))
    steps = np.arange(first, last + 1)
    return steps, np.interp(phase - lag + steps * ui, time, pulse, 0.0, 0.0)


# -----------------------------------------------------------------------------
# Distribution of the interference
# -----------------------------------------------------------------------------

def interference(values, resolution=RESOLUTION):
    """Distribution of the sum of values, each present with probability one
    half (a one against a zero at 0 V). A negative value is written as itself
    plus its magnitude half of the time, so every step moves up. Returns the
    voltage of the first bin, the grid's resolution (coarser than asked when
    the span is wide) and the probabilities; each step is split between its
    two nearest bins."""
    values = np.asarray(values, dtype=float)
    magnitudes = np.abs(values)
    resolution = max(resolution, magnitudes.sum() / MAX_BINS)
    size = int(np.ceil(magnitudes.sum() / resolution)) + 2
    probability = np.zeros(size)
    probability[0] = 1.0
    for magnitude in magnitudes:
        shift = magnitude / resolution
        whole = int(np.floor(shift))
        part = shift - whole
        moved = np.zeros(size)
        moved[whole:] += (1 - part) * probability[:size - whole]
        moved[whole + 1:] += part * probability[:size - whole - 1]
        probability = 0.5 * (probability + moved)
    return float(np.sum(np.minimum(values, 0.0))), resolution, probability


def error_rate(main, others, threshold, noise_rms, resolution=RESOLUTION):
    """Rate of wrong decisions on random data: the wanted bit adds main, the
    others interfere, and Gaussian noise of noise_rms is added at the input."""
    first, resolution, probability = interference(others, resolution)
    volts = first + resolution * np.arange(probability.size)
    sigma = max(noise_rms, resolution / 4)
    ones_low = ndtr((threshold - main - volts) / sigma)
    zeros_high = ndtr((volts - threshold) / sigma)
    return 0.5 * float(np.dot(probability, ones_low + zeros_high))


# -----------------------------------------------------------------------------
# Bathtub
# -----------------------------------------------------------------------------

@dataclass
class Bathtub:
    phase: np.ndarray        # seconds into the bit, one UI
    rate: np.ndarray         # with jitter
    raw: np.ndarray          # amplitude noise and interference only
    threshold: float

    def margin(self, instant, target=TARGET_RATE):
        """Distance from a sampling phase to the nearer bathtub edge at the
        target rate; negative (the distance to the nearest open phase) when
        the phase itself is closed, -UI/2 when no phase is open."""
        step = self.phase[1] - self.phase[0]
        count = self.phase.size
        position = (instant % UI) / step
        logs = np.log10(np.maximum(self.rate, FLOOR))
        level = np.log10(target)
        here = np.interp(position, np.arange(count + 1), np.append(logs, logs[0]))
        open_ = logs < level
        if not open_.any():
            return -UI / 2
        if here >= level:
            distance = np.abs(np.arange(count) - position)
            distance = np.minimum(distance, count - distance)
            return -float(np.min(distance[open_])) * step

        def edge(direction):
            index = int(np.floor(position)) if direction < 0 else int(np.ceil(position))
            travelled = 0
            while travelled <= count:
                current = index % count
                if logs[current] >= level:
                    previous = (index - direction) % count
                    fraction = (level - logs[previous]) / (logs[current] - logs[previous])
                    return index - direction + direction * fraction
                index += direction
                travelled += 1
            return None

        left, right = edge(-1), edge(+1)
        if left is None or right is None:
            return UI / 2
        return float(min(position - left, right - position)) * step


def bathtub(time, pulse, threshold, noise_rms, neighbours=(), lags=(), jitter_rms=JITTER_RMS,
            duty_s=0.0, phases=PHASES, fine=FINE, resolution=RESOLUTION):
    """Bathtub of one sampler over one UI of sampling phase, the phase being
    the sampling instant modulo one UI in the pulse's time (its bit starts at
    0). At each phase the bit with the largest cursor is the wanted one.
    Random jitter is Gaussian; duty_s, the extra length of a one, enters as
    two equal Diracs at plus and minus half of it."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    peak = np.max(np.abs(pulse))
    phase = np.arange(phases) * UI / phases
    raw = np.empty(phases)
    for index, at in enumerate(phase):
        steps, values = cursors_at(time, pulse, at, support=peak)
        wanted = int(np.argmax(values))
        main = float(values[wanted])
        others = list(np.delete(values, wanted))
        for wave, lag in zip(neighbours, lags):
            others += list(cursors_at(time, wave, at, lag, support=peak)[1])
        raw[index] = error_rate(main, others, threshold, noise_rms, resolution)

    # jitter and duty distortion on a finer, periodic phase grid
    count = phases * fine
    step = UI / count
    logs = np.log10(np.maximum(raw, FLOOR))
    fine_logs = np.interp(np.arange(count) / fine, np.arange(phases + 1), np.append(logs, logs[0]))
    fine_rate = 10.0 ** fine_logs
    reach = min(count // 2 - 1, int(np.ceil((KERNEL_SIGMAS * jitter_rms + abs(duty_s) / 2) / step)))
    offsets = np.arange(-reach, reach + 1) * step
    kernel = np.zeros(offsets.size)
    for shift in (duty_s / 2, -duty_s / 2):
        if jitter_rms > 0:
            kernel += np.exp(-0.5 * ((offsets - shift) / jitter_rms) ** 2)
        else:
            kernel[reach + int(round(shift / step))] += 1.0
    kernel /= kernel.sum()
    wrapped = np.concatenate([fine_rate[-reach:], fine_rate, fine_rate[:reach]]) if reach else fine_rate
    rate = np.maximum(np.convolve(wrapped, kernel, mode="valid"), FLOOR)
    return Bathtub(np.arange(count) * step, rate, raw, threshold)


# -----------------------------------------------------------------------------
# Margins of a centred lane
# -----------------------------------------------------------------------------

@dataclass
class Margins:
    worst_ui: float
    samplers_ui: np.ndarray      # each sampler's worst over sign and Q residual
    phases_s: np.ndarray         # sampling phases into the bit, at the centred codes
    bathtubs: dict               # offset sign to Bathtub
    threshold_v: float


def sampler_margins(table, front, codes, neighbour_lags=(0.0, 0.0), offset_v=None,
                    jitter_rms=JITTER_RMS, iq_residual_codes=1):
    """Bathtub margin of each sampler at its own sampling point. The offset
    is applied with each sign and the worse kept; the Q line is also moved
    by the calibration's residual of iq_residual_codes either way, and the
    worse kept for samplers 1 and 3."""
    from model import centring, rx, tx

    offset_v = rx.BATHTUB_OFFSET_V if offset_v is None else offset_v
    threshold = float(rx.reference(table, codes.ref_code))
    residuals = sorted({0, -iq_residual_codes, iq_residual_codes})
    phases = np.array([centring.instants(table, front, codes.i_code,
                                         int(np.clip(codes.q_code + residual, 0, 511)),
                                         codes.clock_ref_i, codes.clock_ref_q)
                       for residual in residuals])
    bathtubs = {}
    worst = np.full(4, np.inf)
    for sign in (+1, -1):
        shifted = threshold + sign * offset_v
        tub = bathtub(front.time, front.pulse, shifted, table.rx_amp.input_noise_v,
                      neighbours=front.neighbours, lags=neighbour_lags, jitter_rms=jitter_rms,
                      duty_s=tx.data_duty_s(table))
        bathtubs[sign] = tub
        for row in phases:
            for sampler in range(4):
                worst[sampler] = min(worst[sampler], tub.margin(row[sampler]) / UI)
    centre = phases[residuals.index(0)]
    return Margins(float(worst.min()), worst, np.mod(centre, UI), bathtubs, threshold)
