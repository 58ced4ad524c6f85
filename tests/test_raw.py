# =============================================================================
# test_raw.py  ngspice raw reader
# =============================================================================

import numpy as np
import pytest

from wadiq.raw import RawError, read_raw


def write_binary(path, names, columns, complex_values=False, points=None):
    rows = len(columns[0])
    header = ["Title: test", "Plotname: Transient Analysis",
              f"Flags: {'complex' if complex_values else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {rows if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack(columns)
    if complex_values:
        table = np.column_stack([part for column in columns for part in (column.real, column.imag)])
    path.write_bytes(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())


def test_binary_values_and_order(tmp_path):
    time = np.array([0.0, 1e-12, 3e-12])
    node = np.array([0.1, 0.7, -0.2])
    write_binary(tmp_path / "a.raw", ["time", "v(Out)"], [time, node])
    plot = read_raw(tmp_path / "a.raw")[0]
    assert np.array_equal(plot["time"], time)
    assert np.array_equal(plot["v(out)"], node)


def test_complex_values(tmp_path):
    frequency = np.array([1e6, 2e6]) + 0j
    node = np.array([0.5 - 0.25j, -1 + 2j])
    write_binary(tmp_path / "c.raw", ["frequency", "v(b)"], [frequency, node], complex_values=True)
    plot = read_raw(tmp_path / "c.raw")[0]
    assert plot["v(b)"][0] == 0.5 - 0.25j
    assert plot["v(b)"][1] == -1 + 2j


def test_ascii_values(tmp_path):
    text = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n"
            " 0\t0.000e+00\n\t2.5e-01\n\n 1\t1.0e-12\n\t-7.5e-01\n")
    (tmp_path / "t.raw").write_text(text)
    plot = read_raw(tmp_path / "t.raw")[0]
    assert list(plot["v(a)"]) == [0.25, -0.75]


def test_cut_short_fails(tmp_path):
    write_binary(tmp_path / "s.raw", ["time", "v(a)"], [np.zeros(3), np.ones(3)], points=4)
    with pytest.raises(RawError):
        read_raw(tmp_path / "s.raw")


def test_garbled_and_empty_fail(tmp_path):
    (tmp_path / "g.raw").write_text("Title: t\nthis is not a header\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "g.raw")
    (tmp_path / "e.raw").write_text("")
    with pytest.raises(RawError):
        read_raw(tmp_path / "e.raw")
