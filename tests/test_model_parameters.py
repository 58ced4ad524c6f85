# =============================================================================
# test_model_parameters.py  parameter table loading and checks
# =============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model.parameters import FIELDS, ParameterError, load, validate

CASE = Path(__file__).parent / "cases" / "model_table_typical.json"


@pytest.fixture(scope="module")
def data():
    return json.loads(CASE.read_text())


def test_hand_made_table_loads(data):
    table = load(CASE)
    assert table.corner.name == "tt_1p20V_25C"
    assert table.tx.rout_ohm == 50.0
    assert table.ref_dac.levels_v.shape == (64,)
    assert table.delay_line.bit_weights_s.shape == (9,)
    assert table.clock_lane.running_codes == (2, 37)


def test_every_field_is_required(data):
    for block, fields in FIELDS.items():
        for field in fields:
            broken = copy.deepcopy(data)
            del broken[block][field]
            with pytest.raises(ParameterError, match=rf"{block}\.{field}: missing"):
                validate(broken)


def test_missing_block_and_top_fields(data):
    for name in ("rx_amp", "generator", "sources_sha256"):
        broken = copy.deepcopy(data)
        del broken[name]
        with pytest.raises(ParameterError, match=name):
            validate(broken)


@pytest.mark.parametrize("block, field, value, words", [
    ("rx_amp", "gain", "3.4", "not a number"),
    ("rx_amp", "gain", True, "not a number"),
    ("tx", "rout_ohm", 5000.0, "outside"),
    ("pad", "capacitance_f", -1e-15, "outside"),
    ("tx", "rise_s", float("nan"), "not finite"),
    ("ref_dac", "levels_v", [0.01] * 63, "63 values"),
    ("rx_amp", "poles_hz", 3e9, "list"),
    ("clock_lane", "running_codes", [2.5, 37], "not an integer"),
    ("corner", "name", "", "non-empty"),
    ("retimer", "select_low_s", 1400e-12, "not below"),
    ("delay_line", "knot_codes", [0, 256, 200, 511], "must rise"),
    ("delay_line", "knot_codes", [0, 511], "at least 3"),
    ("delay_line", "knot_codes", [1, 2, 4, 8, 16, 32, 64, 128, 256, 300, 400, 511], "from 0"),
    ("delay_line", "knot_delays_s", [0.0, 1e-12, 2e-12], "one delay per knot"),
    ("delay_line", "knot_delays_s", [1e-12] * 12, "start at 0"),
])
def test_wrong_values_name_block_and_field(data, block, field, value, words):
    broken = copy.deepcopy(data)
    broken[block][field] = value
    with pytest.raises(ParameterError, match=rf"{block}\.{field}.*{words}"):
        validate(broken)


def test_bad_hash_is_refused(data):
    broken = copy.deepcopy(data)
    broken["sources_sha256"] = {"spice/rx_amp.sp": "abc"}
    with pytest.raises(ParameterError, match="sources_sha256"):
        validate(broken)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(ParameterError, match="no such table"):
        load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(CASE.read_text()[:500])
    with pytest.raises(ParameterError, match="not JSON"):
        load(garbled)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ParameterError, match="top level"):
        load(listed)


def test_values_are_kept_exactly(data):
    table = validate(data)
    assert np.array_equal(table.ref_dac.levels_v, np.array(data["ref_dac"]["levels_v"]))
    assert table.drift.clock_per_kelvin == data["drift"]["clock_per_kelvin"]
