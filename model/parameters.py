# =============================================================================
# parameters.py  parameter table of one corner, loaded and checked
# =============================================================================

import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from model.port import DELAY_BITS, DELAY_CODES, PERIOD, REF_CODES, SAMPLERS


class ParameterError(ValueError):
    """A parameter table is missing a field or holds a wrong one."""


# -----------------------------------------------------------------------------
# Fields
# -----------------------------------------------------------------------------
# Each range is a sanity bound on the physics, not a limit of the
# specification: a table of a faulty block must still load, so that its
# bench prints a failing figure instead of stopping.

def number(low, high):
    return ("number", low, high, None)


def numbers(count, low, high):
    """A list of count numbers, or of any length from MIN_POINTS with None."""
    return ("numbers", low, high, count)


def integers(count, low, high):
    return ("integers", low, high, count)


MIN_POINTS = 3
TEXT = ("text", None, None, None)
HASHES = ("hashes", None, None, None)

FIELDS = {
    "corner": {
        "name":            TEXT,
        "process":         TEXT,
        "vdd":             number(0.9, 1.5),
        "temp":            number(-60.0, 175.0),
    },
    "tx": {
        "level_50_v":      number(0.1, 1.2),
        "rout_ohm":        number(10.0, 200.0),
        "rise_s":          number(2e-12, 300e-12),
        "fall_s":          number(2e-12, 300e-12),
        "rise_delay_s":    number(0.0, 3e-9),
        "fall_delay_s":    number(0.0, 3e-9),
        "clock_duty_s":    number(-150e-12, 150e-12),
    },
    "pad": {
        "capacitance_f":   number(10e-15, 2e-12),
    },
    "term": {
        "resistance_ohm":  number(20.0, 200.0),
    },
    "ref_dac": {
        "levels_v":        numbers(REF_CODES, -0.1, 1.5),
    },
    "rx_amp": {
        "gain":            number(1e-3, 1e3),
        "poles_hz":        numbers(2, 1e5, 1e12),
        "input_noise_v":   number(0.0, 0.1),
        "output_cm_v":     number(0.0, 1.5),
        "swing_v":         number(1e-3, 1.5),
    },
    "sampler": {
        "aperture_s":      number(-300e-12, 300e-12),
        "tau_s":           number(1e-13, 1e-9),
        "clock_to_q_s":    number(1e-12, 5e-9),
    },
    "clock_lane": {
        "pad_to_ck_rise_s": number(0.0, 5e-9),
        "pad_to_ck_fall_s": number(0.0, 5e-9),
        "duty_per_code_s":  number(-200e-12, 200e-12),
        "running_codes":    integers(2, 0, REF_CODES - 1),
    },
    "delay_line": {
        "base_s":          number(0.0, 5e-9),
        "bit_weights_s":   numbers(DELAY_BITS, 0.0, 3e-9),
        "knot_codes":      integers(None, 0, DELAY_CODES - 1),
        "knot_delays_s":   numbers(None, -1e-12, 5e-9),
    },
    "phase_buffer": {
        "offsets_s":       numbers(SAMPLERS, -300e-12, 300e-12),
    },
    "data_path": {
        "pad_to_amp_s":    number(-200e-12, 2e-9),
    },
    "divider": {
        "ck_to_rxclk_s":   number(0.0, 5e-9),
    },
    "retimer": {
        "select_low_s":    number(0.0, PERIOD),
        "select_high_s":   number(0.0, PERIOD),
        "margin_s":        number(0.0, PERIOD / 2),
    },
    "drift": {
        "clock_per_volt":   number(-10.0, 10.0),
        "clock_per_kelvin": number(-0.05, 0.05),
        "data_per_volt":    number(-10.0, 10.0),
        "data_per_kelvin":  number(-0.05, 0.05),
    },
}

TOP_TEXT = {"generator": TEXT, "sources_sha256": HASHES}


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _checked(where, spec, value):
    kind, low, high, count = spec
    if kind == "text":
        if not isinstance(value, str) or not value.strip():
            raise ParameterError(f"{where}: must be a non-empty string")
        return value
    if kind == "hashes":
        if not isinstance(value, dict):
            raise ParameterError(f"{where}: must map file names to SHA-256 hashes")
        for name, digest in value.items():
            if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
                raise ParameterError(f"{where}: {name!r} has no SHA-256 hash")
        return dict(value)
    if kind == "number":
        values = [value]
    else:
        wanted = f"{count}" if count is not None else f"at least {MIN_POINTS}"
        if not isinstance(value, list):
            raise ParameterError(f"{where}: must be a list of {wanted} values")
        if (len(value) != count) if count is not None else (len(value) < MIN_POINTS):
            raise ParameterError(f"{where}: holds {len(value)} values, needs {wanted}")
        values = value
    for index, item in enumerate(values):
        label = where if kind == "number" else f"{where}[{index}]"
        if not _is_number(item):
            raise ParameterError(f"{label}: {item!r} is not a number")
        if not math.isfinite(item):
            raise ParameterError(f"{label}: not finite")
        if kind == "integers" and item != int(item):
            raise ParameterError(f"{label}: {item!r} is not an integer")
        if not low <= item <= high:
            raise ParameterError(f"{label}: {item:g} lies outside {low:g} to {high:g}")
    if kind == "number":
        return float(value)
    if kind == "integers":
        return tuple(int(item) for item in values)
    return np.array(values, dtype=float)


def validate(data, source="table"):
    """A checked table from parsed JSON, with attribute access per block."""
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: top level must be an object")
    table = SimpleNamespace(source=str(source))
    for name, spec in TOP_TEXT.items():
        if name not in data:
            raise ParameterError(f"{source}: {name}: missing")
        setattr(table, name, _checked(f"{source}: {name}", spec, data[name]))
    for block, fields in FIELDS.items():
        if block not in data:
            raise ParameterError(f"{source}: {block}: block missing")
        if not isinstance(data[block], dict):
            raise ParameterError(f"{source}: {block}: must be an object")
        values = SimpleNamespace()
        for field, spec in fields.items():
            if field not in data[block]:
                raise ParameterError(f"{source}: {block}.{field}: missing")
            setattr(values, field, _checked(f"{source}: {block}.{field}", spec, data[block][field]))
        setattr(table, block, values)

    # relations between fields
    if table.retimer.select_low_s >= table.retimer.select_high_s:
        raise ParameterError(f"{source}: retimer.select_low_s: not below select_high_s")
    low, high = table.clock_lane.running_codes
    if low > high:
        raise ParameterError(f"{source}: clock_lane.running_codes: lowest above highest")
    codes = np.array(table.delay_line.knot_codes)
    if codes[0] != 0 or codes[-1] != DELAY_CODES - 1 or np.any(np.diff(codes) <= 0):
        raise ParameterError(f"{source}: delay_line.knot_codes: must rise from 0 to {DELAY_CODES - 1}")
    if table.delay_line.knot_delays_s.size != codes.size:
        raise ParameterError(f"{source}: delay_line.knot_delays_s: one delay per knot code needed")
    if abs(table.delay_line.knot_delays_s[0]) > 1e-15:
        raise ParameterError(f"{source}: delay_line.knot_delays_s: must start at 0 (delay above base)")
    return table


def load(path):
    """Read and check the parameter table of one corner."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such table")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from error
    return validate(data, source=path)
