# =============================================================================
# test_wires.py  estimated wire loads of the schematic delay pair
# =============================================================================

import pytest

from wadiq import wires
from wadiq.delaypair import missing_blocks
from wadiq.spice import pair_net

RULE = "* " + "-" * 77


def test_groups_go_before_their_ends():
    schematic = [".subckt line a b\nm1 a b 0 0 n\n.ends line\n", ".subckt buffer c\n.ends\n"]
    text = "\n".join(["* title", "", RULE, "* line", RULE, "cwa a 0 4f", "", RULE, "* buffer", RULE,
                      "cwc c 0 2f"])
    joined = wires.estimated(schematic, text).splitlines()
    assert joined.index("cwa a 0 4f") < joined.index(".ends line")
    assert joined.index("cwa a 0 4f") > joined.index("m1 a b 0 0 n")
    assert joined.index("cwc c 0 2f") < len(joined) - 1


def test_group_without_subcircuit_fails():
    text = "\n".join([RULE, "* other", RULE, "cw a 0 1f"])
    with pytest.raises(ValueError, match="other"):
        wires.estimated([".subckt line a\n.ends\n"], text)


def test_only_capacitors():
    text = "\n".join([RULE, "* line", RULE, "rw a b 10"])
    with pytest.raises(ValueError, match="only capacitors"):
        wires.wire_groups(text)


def test_schematic_files_carry_no_wires():
    for name in wires.SCHEMATIC:
        lines = (wires.ROOT / name).read_text().splitlines()
        assert not [line for line in lines if line[:1].lower() == "c"], name


def test_pair_nets_and_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt delay_pair in_i\n.ends\n.subckt sampler a\n.ends\n")
    assert pair_net(netlist, "xpair.xline_i.b4") == "xpair.xline_i_b4"
    assert missing_blocks(netlist) == ["spice/clock_buffer.sp", "spice/delay_line_load.sp"]
    netlist.write_text(".subckt delay_line in\n.ends\n.subckt delay_pair in_i\n.ends\n")
    assert pair_net(netlist, "xpair.xline_i.b4") == "xpair.xline_i.b4"
    netlist.write_text(".subckt sampler a\n.ends\n")
    assert missing_blocks(netlist)[0] == "spice/delay_pair.sp"
