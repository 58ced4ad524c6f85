# =============================================================================
# eye.py  eye height and width of an NRZ waveform
# =============================================================================

from collections import namedtuple

import numpy as np

from wadiq.errors import checked_bits, checked_count, checked_series, checked_time, crossing_times

MIN_INTERVALS = 32

Eye = namedtuple("Eye", "height width phase threshold latency")


def eye_opening(time, volts, ui, bits, first_edge, max_latency, step):
    """Eye of a single-ended NRZ waveform against the bits sent.

    Interval k starts near first_edge + k * ui and carries bits[k - latency].
    Height and threshold are in volts. Width and phase are in UI, the phase
    counted from first_edge to the middle of the widest opening, modulo one UI.
    The step is the spacing of sampling phases in seconds."""
    time = checked_time(time)
    volts = checked_series("volts", volts, time.size)
    bits = checked_bits("bits", bits)
    max_latency = checked_count("max_latency", max_latency, 0)
    if not ui > 0:
        raise ValueError("ui must be positive")
    if not 0 < step <= ui / 8:
        raise ValueError("step must be positive and at most an eighth of a UI")
    if not time[0] <= first_edge < time[-1]:
        raise ValueError("first_edge lies outside the waveform")

    shift = boundary_shift(time, volts, ui, first_edge)
    phases = np.linspace(0.0, 1.0, int(np.ceil(ui / step)) + 1)
    indices, samples = unit_intervals(time, volts, ui, first_edge + shift, phases)

    # latency search
    scores = []
    for latency in range(max_latency + 1):
        lower, upper = levels(samples, labels_at(indices, bits, latency))
        scores.append(np.max(lower - upper))
    latency = int(np.argmax(scores))
    lower, upper = levels(samples, labels_at(indices, bits, latency))

    height = max(0.0, float(np.max(lower - upper)))
    span = widest_span(lower, upper)
    if span is None:
        best = int(np.argmax(lower - upper))
        width, centre, threshold = 0.0, phases[best], (lower[best] + upper[best]) / 2
    else:
        first, last, threshold = span
        left, right = open_edges(phases, lower, upper, threshold, first, last)
        width, centre = right - left, (left + right) / 2
    phase = (shift / ui + centre) % 1.0
    return Eye(height, float(width), float(phase), float(threshold), latency)


# -----------------------------------------------------------------------------
# Cutting into unit intervals
# -----------------------------------------------------------------------------

def boundary_shift(time, volts, ui, first_edge):
    """Circular mean offset of the mid-level crossings from the expected bit
    boundaries, in seconds, within half a UI."""
    grid = np.arange(first_edge, time[-1], ui / 16)
    uniform = np.interp(grid, time, volts)
    level = (np.percentile(uniform, 5) + np.percentile(uniform, 95)) / 2

    window = time >= first_edge
    crossings = crossing_times(time[window], volts[window], level, "both")
    if crossings.size == 0:
        return 0.0
    angles = 2 * np.pi * (crossings - first_edge) / ui
    return ui * np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi)


def unit_intervals(time, volts, ui, boundary, phases):
    """Index of every interval from boundary that lies wholly inside the run,
    and the waveform at each phase of it (one row per interval)."""
    first = max(0, int(np.ceil((time[0] - boundary) / ui)))
    count = int(np.floor((time[-1] - boundary) / ui)) - first
    if count < MIN_INTERVALS:
        raise ValueError(f"waveform holds {max(count, 0)} unit intervals, fewer than {MIN_INTERVALS}")
    indices = first + np.arange(count)
    instants = boundary + (indices[:, None] + phases[None, :]) * ui
    return indices, np.interp(instants, time, volts)


def labels_at(indices, bits, latency):
    """Sent bit of each interval at this latency, -1 where none was sent."""
    source = indices - latency
    sent = (source >= 0) & (source < bits.size)
    labels = np.full(indices.size, -1)
    labels[sent] = bits[source[sent]]
    if np.count_nonzero(sent) < MIN_INTERVALS or not (labels == 0).any() or not (labels == 1).any():
        raise ValueError(f"at latency {latency} fewer than {MIN_INTERVALS} intervals are labelled, "
                         "or the labels lack ones or zeros")
    return labels


# -----------------------------------------------------------------------------
# Opening
# -----------------------------------------------------------------------------

def levels(samples, labels):
    """Lowest one-level and highest zero-level at each phase."""
    return samples[labels == 1].min(axis=0), samples[labels == 0].max(axis=0)


def widest_span(lower, upper):
    """First and last phase index of the longest run over which one threshold
    lies above every zero-level and below every one-level, with that threshold
    in the middle of its room. None for a closed eye."""
    best = None
    for first in range(lower.size):
        floor = np.minimum.accumulate(lower[first:])
        ceiling = np.maximum.accumulate(upper[first:])
        opened = floor > ceiling
        length = opened.size if opened.all() else int(np.argmin(opened))
        if length == 0:
            continue
        room = floor[length - 1] - ceiling[length - 1]
        if best is None or (length, room) > best[0]:
            threshold = (floor[length - 1] + ceiling[length - 1]) / 2
            best = ((length, room), (first, first + length - 1, threshold))
    return None if best is None else best[1]


def open_edges(phases, lower, upper, threshold, first, last):
    """Phases at which the margin of the threshold falls to zero around a run,
    interpolated between grid points."""
    margin = np.minimum(lower - threshold, threshold - upper)

    def zero(before, after):
        return phases[before] + (phases[after] - phases[before]) * margin[before] / (margin[before] - margin[after])

    left = phases[first] if first == 0 else zero(first - 1, first)
    right = phases[last] if last == phases.size - 1 else zero(last, last + 1)
    return left, right
