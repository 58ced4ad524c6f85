# =============================================================================
# test_fingers.py  merging parallel fingers of an extracted netlist
# =============================================================================

import pytest

from wadiq.fingers import merged, number
from wadiq.wiring import net_capacitance

NETLIST = [
    ".subckt pair a b vss",
    "X0 a g s vss sg13_lv_nmos ad=10f pd=1u as=20f ps=2u w=0.15u l=0.13u pre_layout=0",
    "X1 s g a vss sg13_lv_nmos ad=30f pd=3u as=40f ps=4u w=0.15u l=0.13u pre_layout=0",
    "X2 a g s vss sg13_lv_nmos ad=10f pd=1u as=20f ps=2u w=0.3u l=0.13u pre_layout=0",
    "Cw0 a vss 1e-15",
    ".ends pair",
]


def test_parallel_fingers_become_one_device():
    lines = merged(NETLIST)
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 2
    first = dict(item.split("=") for item in devices[0].split()[6:])
    assert first["m"] == "2"
    # X1 is X0 turned round: its source area belongs to the drain a
    assert number(first["ad"]) * 2 == pytest.approx(10e-15 + 40e-15)
    assert number(first["as"]) * 2 == pytest.approx(20e-15 + 30e-15)
    assert first["w"] == "0.15u"
    assert "Cw0 a vss 1e-15" in lines and lines[-1] == ".ends pair"


def test_multiplied_device_is_refused():
    with pytest.raises(ValueError, match="multiplied"):
        merged(["X0 a g s vss sg13_lv_nmos w=1u l=0.13u m=2"])


def test_capacitance_counts_on_both_nets():
    total = net_capacitance("C1 a b 2f\nC2 a vss 1e-15\n")
    assert total["a"] == pytest.approx(3e-15)
    assert total["b"] == pytest.approx(2e-15)
