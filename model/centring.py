# =============================================================================
# centring.py  reference, duty, I/Q and deskew codes found on the model
# =============================================================================

from dataclasses import dataclass

import numpy as np

from model import clock, retimer, rx
from model.port import DELAY_CODES, UI
from wadiq.errors import crossing_times

MARKER = (1, 0, 0, 0)
ALIVE  = 1e-5          # pulse values below this share of the peak are left out


@dataclass
class Codes:
    ref_code: int
    clock_ref_i: int
    clock_ref_q: int
    i_code: int
    q_code: int
    edge_sel: int
    codes_per_ui: float


# -----------------------------------------------------------------------------
# Line at the sampler
# -----------------------------------------------------------------------------

def pattern_line(front, pattern, time):
    """Filtered line at the given times for a pattern repeated forever, bit 0
    of the pattern starting at time 0 (and every len(pattern) UI)."""
    pattern = np.asarray(pattern, dtype=float)
    length = pattern.size
    time = np.asarray(time, dtype=float)
    first = int(np.floor((np.min(time) - front.time[-1]) / (length * UI))) - 1
    last = int(np.ceil((np.max(time) - front.time[0]) / (length * UI))) + 1
    line = np.zeros(time.shape)
    for repeat in range(first, last + 1):
        for position, bit in enumerate(pattern):
            if bit:
                start = (repeat * length + position) * UI
                line += np.interp(time - start, front.time, front.pulse, 0.0, 0.0)
    return line


def steady_one(front):
    """Level of a long run of ones at the sampler input, line-referred."""
    return float(pattern_line(front, (1,), np.array([0.5 * UI]))[0])


def crossing_s(front, threshold):
    """Time after a bit's start at which a lone rising edge crosses the
    threshold at the sampler input."""
    time = np.arange(-UI, 8 * UI, UI / 2048)
    step = np.zeros(time.shape)
    for count in range(int(np.ceil((front.time[-1] - front.time[0]) / UI)) + 2):
        step += np.interp(time - count * UI, front.time, front.pulse, 0.0, 0.0)
    found = crossing_times(time, step, threshold, "rising")
    if not found.size:
        raise ValueError("the line never crosses the threshold")
    return float(found[0])


# -----------------------------------------------------------------------------
# Steps of the centring
# -----------------------------------------------------------------------------

def reference_code(table, front):
    """ref_dac code nearest the middle of the two steady levels."""
    middle = steady_one(front) / 2
    return int(np.argmin(np.abs(table.ref_dac.levels_v - middle)))


def duty_codes(table, vdd=None, temp=None):
    """Clock-lane references from duty trim. Each lane's duty residual
    (ph2 - ph0 - 2 UI for I, ph3 - ph1 - 2 UI for Q) gives the two codes
    around its sign change; of the four pairs the one with the least
    |dQ - dI| is kept, since that is the falling pair's I/Q error once the
    rising pair is calibrated, ties to the least of the larger residual."""
    low, high = table.clock_lane.running_codes
    codes = np.arange(low, high + 1)
    phases, _ = clock.sampling_phases(table, 0, 0, codes, codes, vdd=vdd, temp=temp)
    residuals = (phases[:, 2] - phases[:, 0] - 2 * UI, phases[:, 3] - phases[:, 1] - 2 * UI)

    def around_zero(residual):
        change = np.flatnonzero(np.sign(residual[:-1]) != np.sign(residual[1:]))
        if change.size:
            return [int(change[0]), int(change[0]) + 1]
        return [int(np.argmin(np.abs(residual)))]

    pairs = [(first, second) for first in around_zero(residuals[0]) for second in around_zero(residuals[1])]
    best = min(pairs, key=lambda pair: (abs(residuals[1][pair[1]] - residuals[0][pair[0]]),
                                        max(abs(residuals[0][pair[0]]), abs(residuals[1][pair[1]]))))
    return int(codes[best[0]]), int(codes[best[1]])


def instants(table, front, i_code, q_code, clock_ref_i, clock_ref_q, q_skew=0.0, vdd=None, temp=None,
             phase_s=0.0):
    """Sampling instants of the four samplers against the data's bit grid,
    with the port's clocks phase_s late against the data."""
    at, _ = clock.sampling_instants(table, i_code, q_code, clock_ref_i, clock_ref_q, q_skew, vdd, temp)
    shift = clock.data_shift(table, table.corner.vdd if vdd is None else vdd,
                             table.corner.temp if temp is None else temp)
    return at + front.pad_crossing_s + phase_s - np.asarray(shift)[..., None]


def marker_flips(line, threshold):
    """Fractional codes of the rising and the falling flip of every whole
    window in which the sampler reads the marked one, in code order."""
    high = line > threshold

    def exact(index):
        return index + (threshold - line[index]) / (line[index + 1] - line[index])

    flips = np.flatnonzero(high[:-1] != high[1:])
    windows = []
    for first, second in zip(flips[:-1], flips[1:]):
        if not high[first] and high[first + 1]:
            windows.append((exact(first), exact(second)))
    return windows


def marker_centre(line, threshold):
    """Fractional code midway between the two flips of the marked one whose
    window lies nearest the middle of the code range. line holds the sampler
    input at every code. None when no whole window is in range."""
    windows = marker_flips(line, threshold)
    if not windows:
        return None
    middle = (DELAY_CODES - 1) / 2
    return min(((rise + fall) / 2 for rise, fall in windows), key=lambda centre: abs(centre - middle))


def iq_calibration(table, front, threshold, clock_ref_i, clock_ref_q, q_skew=0.0, reference_shift=0.0,
                   vdd=None, temp=None, phase_s=0.0):
    """Fractional I and Q codes that centre sampler 0 on a marked bit, the
    window nearest the middle of the range, and sampler 1 on the bit after
    it, each midway between its own two flips."""
    codes = np.arange(DELAY_CODES)
    at = instants(table, front, codes, codes, clock_ref_i, clock_ref_q, q_skew, vdd, temp, phase_s)
    middle = (DELAY_CODES - 1) / 2
    wanted = None
    centres = []
    for sampler in (0, 1):
        candidates = []
        for position in range(4):
            line = pattern_line(front, np.roll(MARKER, position), at[:, sampler])
            windows = marker_flips(line, threshold + reference_shift)
            candidates += [(rise + fall) / 2 for rise, fall in windows]
        candidates = np.array(candidates)
        if sampler == 0:
            def distance(centre):
                return np.abs(centre - middle)
        else:
            # the bit after sampler 0's: a window of another bit does not count
            def distance(centre):
                return np.abs(np.interp(centre, codes, at[:, 1]) - wanted)
            candidates = candidates[distance(candidates) < UI / 2]
        if candidates.size:
            best = float(candidates[np.argmin(distance(candidates))])
        else:
            # no whole window: the nominal middle of the bit stands in, as for a closed eye
            late = np.mod(at[:, sampler] - crossing_s(front, threshold) - UI / 2, UI)
            miss = np.minimum(late, UI - late)
            allowed = codes if sampler == 0 else codes[distance(codes) < UI / 2 + UI / 8]
            if not allowed.size:
                allowed = codes
            near = allowed[miss[allowed] <= miss[allowed].min() + np.max(np.abs(np.diff(at[:, sampler])))]
            best = float(near[np.argmin(distance(near))])
        if sampler == 0:
            wanted = float(np.interp(best, codes, at[:, 0])) + UI
        centres.append(best)
    return centres[0], centres[1]


def codes_per_ui(table, vdd=None, temp=None):
    """Mean codes per UI over the delay line at (vdd, temp)."""
    factor, _ = clock.drift_factors(table, table.corner.vdd if vdd is None else vdd,
                                    table.corner.temp if temp is None else temp)
    return UI / (factor * clock.line_range(table) / (DELAY_CODES - 1))


def open_window(table, front, threshold, codes, clock_ref_i, clock_ref_q, shifts, q_skew=0.0,
                neighbour_lags=(0.0, 0.0), vdd=None, temp=None, phase_s=0.0):
    """Peak-distortion opening of all four samplers for each common shift of
    the I and Q codes, in volts (negative where any sampler is closed)."""
    i_code, q_code = codes
    i_codes = np.clip(i_code + shifts, 0, DELAY_CODES - 1)
    q_codes = np.clip(q_code + shifts, 0, DELAY_CODES - 1)
    at = instants(table, front, i_codes, q_codes, clock_ref_i, clock_ref_q, q_skew, vdd, temp, phase_s)
    crossing = crossing_s(front, threshold)
    opening = np.full(shifts.shape, np.inf)
    for sampler in range(4):
        opening = np.minimum(opening, sampler_opening(front, threshold, at[:, sampler], crossing,
                                                      neighbour_lags))
    return opening


def sampler_opening(front, threshold, instants, crossing, neighbour_lags=(0.0, 0.0)):
    """Peak-distortion opening of one sampler at each of its instants, in
    volts: the least one-level less the threshold, or the threshold less the
    greatest zero-level, whichever is smaller. The wanted bit is the one
    whose middle between data edges lies nearest."""
    wanted = np.round((instants - UI / 2 - crossing) / UI)
    local = instants - wanted * UI
    low = np.interp(local, front.time, front.pulse, 0.0, 0.0)
    high = np.zeros_like(low)
    waves = np.vstack([front.pulse, front.neighbours])
    alive = front.time[np.any(np.abs(waves) > ALIVE * np.max(np.abs(front.pulse)), axis=0)]
    first = int(np.floor((alive[0] - np.max(local) - max(neighbour_lags)) / UI)) - 1
    last = int(np.ceil((alive[-1] - np.min(local) - min(neighbour_lags)) / UI)) + 1
    for step in range(first, last + 1):
        waves = [(front.pulse, 0.0)] if step else []
        waves += [(wave, lag) for wave, lag in zip(front.neighbours, neighbour_lags)]
        for wave, lag in waves:
            value = np.interp(local + step * UI - lag, front.time, wave, 0.0, 0.0)
            low += np.minimum(value, 0.0)
            high += np.maximum(value, 0.0)
    return np.minimum(low - threshold, threshold - high)


def centre(table, front, q_skew=0.0, vdd=None, temp=None, phase_s=0.0):
    """Codes of a centred lane: reference, duty trim, I/Q calibration, then
    deskew of the pair to the middle of the four samplers' open window,
    modulo one UI nearest the middle of the range, and edge_sel by the rule."""
    ref = reference_code(table, front)
    threshold = float(rx.reference(table, ref))
    clock_ref_i, clock_ref_q = duty_codes(table, vdd, temp)
    i_centre, q_centre = iq_calibration(table, front, threshold, clock_ref_i, clock_ref_q, q_skew,
                                        vdd=vdd, temp=temp, phase_s=phase_s)
    per_ui = codes_per_ui(table, vdd, temp)
    i_code, q_code = int(round(i_centre)), int(round(q_centre))

    shifts = np.arange(-int(per_ui), int(per_ui) + 1)
    opening = open_window(table, front, threshold, (i_code, q_code), clock_ref_i, clock_ref_q, shifts, q_skew,
                          vdd=vdd, temp=temp, phase_s=phase_s)
    open_ = opening > 0
    if open_.any():
        runs = np.split(shifts[open_], np.flatnonzero(np.diff(shifts[open_]) > 1) + 1)
        run = min(runs, key=lambda run: abs(run.mean()))
        shift = int(round(run.mean()))
        i_code, q_code = i_code + shift, q_code + shift

    # whole UIs toward the middle of the range
    middle = (DELAY_CODES - 1) / 2
    while True:
        moves = [step for step in (-per_ui, per_ui)
                 if abs(i_code + step - middle) < abs(i_code - middle)
                 and 0 <= q_code + step <= DELAY_CODES - 1 and 0 <= i_code + step <= DELAY_CODES - 1]
        if not moves:
            break
        i_code, q_code = int(round(i_code + moves[0])), int(round(q_code + moves[0]))

    phases, rxclk = clock.sampling_phases(table, i_code, q_code, clock_ref_i, clock_ref_q, q_skew, vdd, temp)
    edge_sel = int(retimer.select(table, rxclk - phases[0]))
    return Codes(ref, clock_ref_i, clock_ref_q, i_code, q_code, edge_sel, per_ui)
