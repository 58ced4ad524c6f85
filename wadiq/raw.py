# =============================================================================
# raw.py  reader for ngspice raw files
# =============================================================================

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return the plots of an ngspice raw file (binary or ascii) as a list of
    dicts, each mapping a lower-case vector name to a numpy array."""
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot in raw file")
    return plots


def last_plot(path):
    return read_raw(path)[-1]


# -----------------------------------------------------------------------------
# One plot
# -----------------------------------------------------------------------------

def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line")
                names.append(words[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        if not _:
            if line.strip():
                raise RawError(f"{path}: unparsed header line {line!r}")
            continue
        header[key.strip().lower()] = value.strip()

    points = int(header.get("no. points", "-1"))
    if points < 0:
        raise RawError(f"{path}: no point count")
    complex_values = "complex" in header.get("flags", "").lower()
    width = len(names) * (2 if complex_values else 1)

    if line.startswith("Binary:"):
        size = points * width * 8
        if position + size > len(data):
            raise RawError(f"{path}: binary data cut short")
        table = np.frombuffer(data, dtype="<f8", count=points * width, offset=position)
        position += size
    else:
        table, position = _ascii_values(data, position, points, len(names), complex_values, path)

    table = table.reshape(points, width)
    if complex_values:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    plot = {name: table[:, index].copy() for index, name in enumerate(names)}
    plot["_plotname"] = header.get("plotname", "")
    return plot, position


def _ascii_values(data, position, points, count, complex_values, path):
    values = []
    for _ in range(points):
        for column in range(count):
            end = data.find(b"\n", position)
            if end < 0:
                raise RawError(f"{path}: ascii data cut short")
            words = data[position:end].decode("latin-1").split()
            position = end + 1
            if not words:
                raise RawError(f"{path}: blank line in ascii data")
            text = words[-1]
            try:
                if complex_values:
                    real, imaginary = text.split(",")
                    values += [float(real), float(imaginary)]
                else:
                    values.append(float(text))
            except ValueError as error:
                raise RawError(f"{path}: unparsed value {text!r}") from error
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return np.array(values), position
