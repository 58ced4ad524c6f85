# =============================================================================
# retimer.py  rx_retimer hand-off into rxclk320
# =============================================================================

import numpy as np

from model.port import PERIOD


def select(table, offset):
    """edge_sel by the rule, for rxclk320 rising offset seconds after ph0."""
    offset = np.mod(offset, PERIOD)
    return ((offset >= table.retimer.select_low_s) & (offset < table.retimer.select_high_s)).astype(int)


def window(table, edge_sel):
    """Valid span of (rxclk320 - ph0) for each edge_sel: the rule's span
    widened by the margin that the retimer bench shows on either side."""
    low, high, margin = table.retimer.select_low_s, table.retimer.select_high_s, table.retimer.margin_s
    edge_sel = np.asarray(edge_sel)
    lower = np.where(edge_sel == 1, low - margin, high - margin)
    upper = np.where(edge_sel == 1, high + margin, low + PERIOD + margin)
    return lower, upper


def hand_off(table, offset, edge_sel):
    """Time from the anchoring ph0 edge to the capturing rxclk320 edge, and
    whether it lies inside the chosen edge_sel's window. The byte holds the
    two groups of four samples that start one and two periods before the
    anchoring edge, the older in bits 0 to 3."""
    lower, upper = window(table, edge_sel)
    lag = lower + np.mod(np.asarray(offset) - lower, PERIOD)
    return lag, lag < upper
