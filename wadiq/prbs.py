# =============================================================================
# prbs.py  PRBS-7 generator and bit-stream helpers
# =============================================================================

import numpy as np

PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """Bits of PRBS-7 (x^7 + x^6 + 1), one new bit per shift."""
    if not 0 < seed < 128:
        raise ValueError("PRBS-7 seed must be 1 to 127")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def to_bytes(bits):
    """Group a bit stream into bytes, first bit in bit 0."""
    bits = np.asarray(bits, dtype=np.uint8)
    usable = len(bits) // 8 * 8
    return bits[:usable].reshape(-1, 8)
