# =============================================================================
# test_crossed_lane.py  receive supply of the split-supply lane
# =============================================================================

import pytest

from wadiq.crossed_lane import receive_corner, receive_supply
from wadiq.spice import Corner, SimulationError


def test_receive_supply_read():
    assert receive_supply({"SIGNOFF_VDD_RX": "1.26"}) == pytest.approx(1.26)
    assert receive_supply({"SIGNOFF_VDD_RX": " 1.14 "}) == pytest.approx(1.14)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_VDD_RX": ""}, {"SIGNOFF_VDD_RX": "1.2V"},
                                         {"SIGNOFF_VDD_RX": "nan"}, {"SIGNOFF_VDD_RX": "1.32"},
                                         {"SIGNOFF_VDD_RX": "0.6"}])
def test_receive_supply_refused(environment):
    with pytest.raises(SimulationError):
        receive_supply(environment)


def corner_with_header(folder, text):
    header = folder / "header.spice"
    header.write_text(text)
    return Corner("tt_tx1p26V_rx1p14V_25C", "tt", 1.26, 25.0, header, folder / "cells.spice", folder)


def test_receive_corner_sets_the_receive_supply(tmp_path):
    corner = corner_with_header(tmp_path, ".temp 25\n.param vdd=1.26\n.param vdd_rx=1.14\n")
    receiving = receive_corner(corner, 1.14)
    assert receiving.vdd == pytest.approx(1.14)
    assert receiving.folder == tmp_path / "receive"
    lines = receiving.header.read_text().splitlines()
    assert ".param vdd=1.14" in lines
    assert ".param vdd=1.26" not in lines
    assert ".param vdd_rx=1.14" in lines


@pytest.mark.parametrize("text", [".temp 25\n", ".param vdd=1.2\n.param vdd=1.26\n"])
def test_receive_corner_refuses_an_unclear_header(tmp_path, text):
    with pytest.raises(SimulationError):
        receive_corner(corner_with_header(tmp_path, text), 1.14)
