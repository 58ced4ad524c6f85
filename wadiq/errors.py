# =============================================================================
# errors.py  bus sampling and PRBS error count
# =============================================================================

from collections import namedtuple

import numpy as np

FORBIDDEN_LOW = 0.3
FORBIDDEN_HIGH = 0.7

ErrorCount = namedtuple("ErrorCount", "errors compared latency")


# -----------------------------------------------------------------------------
# Waveform checks
# -----------------------------------------------------------------------------

def checked_series(name, values, length=None):
    """A finite one-dimensional float array, of the given length if one is given."""
    if values is None:
        raise ValueError(f"{name} is missing")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if length is not None and values.size != length:
        raise ValueError(f"{name} has {values.size} points, time has {length}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


def checked_time(time):
    """A time axis of at least two points that never runs backwards."""
    time = checked_series("time", time)
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not sorted")
    if time.size < 2 or time[-1] <= time[0]:
        raise ValueError("time must span a positive interval")
    return time


def crossing_times(time, wave, level, direction):
    """Interpolated times at which wave crosses level ("rising", "falling" or "both")."""
    below = wave < level
    rising = below[:-1] & ~below[1:]
    falling = ~below[:-1] & below[1:]
    chosen = {"rising": rising, "falling": falling, "both": rising | falling}[direction]
    index = np.flatnonzero(chosen)
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def checked_bits(name, bits):
    if bits is None:
        raise ValueError(f"{name} is missing")
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional bit array")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.uint8)


def checked_count(name, value, smallest):
    if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < smallest:
        raise ValueError(f"{name} must be an integer of at least {smallest}")
    return int(value)


# -----------------------------------------------------------------------------
# Sampling a bus
# -----------------------------------------------------------------------------

def sample_bus(time, waves, clock, threshold, delay, start, vdd):
    """Logic values of a bus, one row per rising crossing of threshold by clock
    after start, each taken delay seconds after its crossing, bit 0 in column 0."""
    time = checked_time(time)
    clock = checked_series("clock", clock, time.size)
    if waves is None or len(waves) == 0:
        raise ValueError("bus has no waveform")
    waves = [checked_series(f"wave {bit}", wave, time.size) for bit, wave in enumerate(waves)]
    if not vdd > 0:
        raise ValueError("vdd must be positive")

    edges = crossing_times(time, clock, threshold, "rising")
    instants = edges[edges >= start] + delay

    # An edge whose sample falls after the end of the run is dropped, not extrapolated.
    instants = instants[(instants >= time[0]) & (instants <= time[-1])]
    if instants.size == 0:
        raise ValueError("clock has no rising edge to sample on after start")

    levels = np.column_stack([np.interp(instants, time, wave) for wave in waves])
    undecided = (levels > FORBIDDEN_LOW * vdd) & (levels < FORBIDDEN_HIGH * vdd)
    if undecided.any():
        row, bit = np.argwhere(undecided)[0]
        raise ValueError(f"wave {bit} is at {levels[row, bit]:.3f} V at {instants[row]:.4e} s, "
                         f"between {FORBIDDEN_LOW:.0%} and {FORBIDDEN_HIGH:.0%} of vdd")
    return (levels >= FORBIDDEN_HIGH * vdd).astype(np.uint8)


def bytes_to_bits(byte_rows):
    """The serial stream of byte rows, byte0 of each row first."""
    if byte_rows is None:
        raise ValueError("byte rows are missing")
    rows = np.asarray(byte_rows)
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != 8:
        raise ValueError(f"byte rows must be an array of shape (rows, 8), not {rows.shape}")
    return rows.reshape(-1)


# -----------------------------------------------------------------------------
# Error count
# -----------------------------------------------------------------------------

def count_errors(sent, received, max_latency, min_compared):
    """Errors between received[i] and sent[i - latency] at the latency in
    [0, max_latency] with the fewest errors, the smallest on a tie."""
    sent = checked_bits("sent", sent)
    received = checked_bits("received", received)
    max_latency = checked_count("max_latency", max_latency, 0)
    min_compared = checked_count("min_compared", min_compared, 1)

    best = None
    for latency in range(max_latency + 1):
        compared = min(received.size - latency, sent.size)

        # A latency that leaves too few bits is skipped, because a short overlap wins on few errors.
        if compared < min_compared:
            continue
        errors = int(np.count_nonzero(received[latency:latency + compared] != sent[:compared]))
        if best is None or errors < best.errors:
            best = ErrorCount(errors, compared, latency)

    if best is None:
        raise ValueError(f"fewer than {min_compared} bits can be compared "
                         f"({sent.size} sent, {received.size} received)")
    return best
