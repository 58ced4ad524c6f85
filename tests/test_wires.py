# =============================================================================
# test_wires.py  LVS reference and schematic view of the drawn delay pair
# =============================================================================

import pytest

from wadiq import wires
from wadiq.delaypair import missing_blocks, pair_net
from wadiq.wiring import estimates

LINE = ".subckt line a b vss\nxm1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends line\n"


def test_a_capacitor_in_a_cell_file_is_an_error():
    with pytest.raises(wires.WireError, match="cwa"):
        wires.devices_only([LINE.replace(".ends", "cwa a vss 4f $ wire\n.ends")])
    assert wires.devices_only([LINE]) == LINE


def test_wires_go_inside_their_subcircuit():
    groups = wires.wire_groups("* title\n*@ line\ncwa a vss 4f $ wire\n")
    out = wires.with_wires(LINE, groups).splitlines()
    assert out.index("cwa a vss 4f $ wire") == out.index(".ends line") - 1
    with pytest.raises(wires.WireError, match="other"):
        wires.with_wires(LINE, {"other": ["cx x vss 1f"]})
    with pytest.raises(wires.WireError, match="before any"):
        wires.wire_groups("cwa a vss 4f\n")


def test_cell_files_hold_devices_only_and_every_wire_has_a_home():
    cells = wires.devices_only([(wires.ROOT / name).read_text() for name in wires.CELLS])
    groups = wires.wire_groups((wires.ROOT / wires.WIRES).read_text())
    schematic = wires.with_wires(cells, groups).splitlines()
    capacitors = [line for line in schematic if line[:1].lower() == "c"]
    assert len(capacitors) == sum(len(lines) for lines in groups.values()) == 24
    assert estimates()[("delay_line", "a1")] == pytest.approx(4e-15)


def test_pair_nets_and_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt delay_pair in_i\n.ends\n.subckt sampler a\n.ends\n")
    assert pair_net(netlist, "xpair.xline_i.b4") == "xpair.xline_i_b4"
    assert missing_blocks(netlist) == ["spice/clock_buffer.sp", "spice/delay_line_load.sp"]
    netlist.write_text(".subckt delay_line in\n.ends\n.subckt delay_pair in_i\n.ends\n")
    assert pair_net(netlist, "xpair.xline_i.b4") == "xpair.xline_i.b4"
    netlist.write_text(".subckt sampler a\n.ends\n")
    assert missing_blocks(netlist)[0] == "spice/delay_pair.sp"
