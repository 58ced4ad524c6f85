# =============================================================================
# pwl.py  bit streams to ngspice PWL sources
# =============================================================================

import numpy as np


def bit_points(bits, period, edge, low, high, start=0.0):
    """Time and voltage corners of an NRZ stream with linear edges of the
    given 0-100 % duration, each bit held for one period from start."""
    if edge <= 0 or edge >= period:
        raise ValueError("edge must lie between 0 and one period")
    levels = np.where(np.asarray(bits) > 0, high, low)
    times = [0.0]
    values = [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        switch = start + index * period
        times += [switch - edge / 2, switch + edge / 2]
        values += [levels[index - 1], levels[index]]
    return np.array(times), np.array(values)


def pwl_source(name, plus, minus, times, values, per_line=6):
    """An ngspice voltage source card with continuation lines."""
    pairs = [f"{t:.9e} {v:.6g}" for t, v in zip(times, values)]
    lines = [f"{name} {plus} {minus} pwl("]
    for index in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[index:index + per_line]))
    lines.append("+ )")
    return "\n".join(lines)
