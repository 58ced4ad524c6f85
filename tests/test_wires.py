# =============================================================================
# test_wires.py  LVS reference of the drawn delay pair
# =============================================================================

from wadiq import wires
from wadiq.delaypair import missing_blocks, pair_net


def test_capacitors_are_left_out():
    text = ".subckt line a b vss\nxm1 a b vss vss sg13_lv_nmos w=1u l=0.13u\ncwa a vss 4f $ wire\n.ends line\n"
    joined = wires.devices_only([text]).splitlines()
    assert "cwa a vss 4f $ wire" not in joined
    assert "xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u" in joined and joined[-1] == ".ends line"


def test_schematic_keeps_its_wires_and_the_reference_has_none():
    texts = [(wires.ROOT / name).read_text() for name in wires.SCHEMATIC]
    assert any(line[:1].lower() == "c" for text in texts for line in text.splitlines())
    reference = wires.devices_only(texts).splitlines()
    assert not [line for line in reference if line[:1].lower() == "c"]
    devices = sum(1 for text in texts for line in text.splitlines() if "sg13_lv_" in line)
    assert sum(1 for line in reference if "sg13_lv_" in line) == devices


def test_pair_nets_and_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt delay_pair in_i\n.ends\n.subckt sampler a\n.ends\n")
    assert pair_net(netlist, "xpair.xline_i.b4") == "xpair.xline_i_b4"
    assert missing_blocks(netlist) == ["spice/clock_buffer.sp", "spice/delay_line_load.sp"]
    netlist.write_text(".subckt delay_line in\n.ends\n.subckt delay_pair in_i\n.ends\n")
    assert pair_net(netlist, "xpair.xline_i.b4") == "xpair.xline_i.b4"
    netlist.write_text(".subckt sampler a\n.ends\n")
    assert missing_blocks(netlist)[0] == "spice/delay_pair.sp"
