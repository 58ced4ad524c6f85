# =============================================================================
# test_logic_bench.py  result parsing and checks of the logic bench
# =============================================================================

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import harness                                   # noqa: E402
import logic_cases                               # noqa: E402
from wadiq import logic_bench                    # noqa: E402


# -----------------------------------------------------------------------------
# Result files
# -----------------------------------------------------------------------------

def write_case(folder, name, status="pass", figures=None, **changes):
    record = {"case": name, "status": status, "cpu_s": 1.5, "misses": [], "details": {},
              "figures": figures or {}}
    record.update(changes)
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    (results / f"{name}.json").write_text(json.dumps(record))


def write_xunit(folder, outcome):
    cases = "".join(f'<testcase classname="logic_cases" name="{name}">'
                    + ('<failure message="x"/>' if result == "fail" else "") + "</testcase>"
                    for name, result in outcome.items())
    (folder / "results.xml").write_text(f'<testsuites><testsuite name="logic_cases">{cases}'
                                        "</testsuite></testsuites>")


def test_summary_counts_passes_failures_and_unknowns(tmp_path):
    write_case(tmp_path, "reset_outputs", figures={"reset_unknown_outputs": 3}, status="fail")
    write_case(tmp_path, "train_typical")
    write_case(tmp_path, "train_slow", status="fail")
    write_case(tmp_path, "train_fast")
    write_xunit(tmp_path, {"reset_outputs": "fail", "train_typical": "pass", "train_slow": "fail",
                           "train_fast": "pass"})
    figures, _ = logic_bench.summarise(tmp_path, ("reset_outputs", "train_typical", "train_slow", "train_fast"))
    assert figures == {"failures": 2, "passed": 2, "reset_unknown_outputs": 3}


def test_missing_result_file_fails(tmp_path):
    write_case(tmp_path, "train_typical")
    write_xunit(tmp_path, {"train_typical": "pass", "train_slow": "pass"})
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.summarise(tmp_path, ("train_typical", "train_slow"))


def test_garbled_result_file_fails(tmp_path):
    write_case(tmp_path, "train_typical")
    (tmp_path / "results" / "train_typical.json").write_text('{"case": "train_typical", "status": "pa')
    write_xunit(tmp_path, {"train_typical": "pass"})
    with pytest.raises(logic_bench.BenchError, match="can't be read"):
        logic_bench.summarise(tmp_path, ("train_typical",))


@pytest.mark.parametrize("change", [{"status": "passed"}, {"cpu_s": "fast"}, {"misses": None},
                                    {"case": "train_slow"}])
def test_result_file_with_a_wrong_field_fails(tmp_path, change):
    write_case(tmp_path, "train_typical", **change)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_case(tmp_path / "results" / "train_typical.json")


def test_case_that_errored_out_fails_the_run(tmp_path):
    write_case(tmp_path, "train_typical", status="error", error="ValueError: bad")
    write_xunit(tmp_path, {"train_typical": "fail"})
    with pytest.raises(logic_bench.BenchError, match="errored out"):
        logic_bench.summarise(tmp_path, ("train_typical",))


def test_result_file_and_cocotb_must_agree(tmp_path):
    write_case(tmp_path, "train_typical", status="pass")
    write_xunit(tmp_path, {"train_typical": "fail"})
    with pytest.raises(logic_bench.BenchError, match="cocotb says"):
        logic_bench.summarise(tmp_path, ("train_typical",))


def test_missing_or_garbled_xunit_fails(tmp_path):
    write_case(tmp_path, "train_typical")
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.summarise(tmp_path, ("train_typical",))
    (tmp_path / "results.xml").write_text("<testsuites><testsuite>")
    with pytest.raises(logic_bench.BenchError, match="can't be read"):
        logic_bench.summarise(tmp_path, ("train_typical",))


def test_reset_case_without_its_count_fails(tmp_path):
    write_case(tmp_path, "reset_outputs", figures={})
    write_xunit(tmp_path, {"reset_outputs": "pass"})
    with pytest.raises(logic_bench.BenchError, match="unknown outputs"):
        logic_bench.summarise(tmp_path, ("reset_outputs",))


def test_sources_put_packages_first(tmp_path):
    for name in ("wadiq_tx.sv", "wadiq_microcode_pkg.sv", "wadiq_pkg.sv", "wadiq_port.sv"):
        (tmp_path / name).write_text("")
    names = [path.name for path in logic_bench.sources(tmp_path)]
    assert names[:2] == ["wadiq_pkg.sv", "wadiq_microcode_pkg.sv"]
    assert names[-1] == "wadiq_logic_tb.sv"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.sources(tmp_path / "empty")


# -----------------------------------------------------------------------------
# Vectors
# -----------------------------------------------------------------------------

def test_unknown_outputs_counts_outputs_with_x_or_z():
    values = {"trained": "0", "tx_bytes": "0101x011", "prdata": "z" * 32, "rx_valid": "1111",
              "edge_sel": "0Z00", "tx_ready": "1"}
    assert harness.unknown_outputs(values) == 3
    assert harness.unknown_outputs({"trained": "1", "tx_ready": "0"}) == 0
    with pytest.raises(ValueError):
        harness.unknown_outputs({})


def test_bits_refuse_unknown_bits_and_wrong_width():
    assert harness.bits_of("0110", 4).tolist() == [0, 1, 1, 0]
    assert harness.bits_of("0001", 4).tolist() == [1, 0, 0, 0]
    with pytest.raises(harness.BenchFailure):
        harness.bits_of("01x0", 4)
    with pytest.raises(harness.BenchFailure):
        harness.bits_of("010", 4)


def test_controls_decode_from_a_known_vector():
    lanes = harness.LANES
    ref = np.arange(lanes) + 10
    i_code = 500 - 7 * np.arange(lanes)
    q_code = 3 * np.arange(lanes) + 1
    edge = np.arange(lanes) % 2
    value = 0
    shift = 0
    for numbers, width in ((ref, 6), (i_code, 9), (q_code, 9), (edge, 1), ([33], 6), ([17], 6)):
        for number in numbers:
            value |= int(number) << shift
            shift += width
    assert shift == harness.CONTROL_BITS
    decoded = harness.decode_controls(harness.bits_of(format(value, f"0{shift}b"), shift))
    assert decoded["ref_code"].tolist() == ref.tolist()
    assert decoded["i_code"].tolist() == i_code.tolist()
    assert decoded["q_code"].tolist() == q_code.tolist()
    assert decoded["edge_sel"].tolist() == edge.tolist()
    assert (decoded["clock_ref_i"], decoded["clock_ref_q"]) == (33, 17)


# -----------------------------------------------------------------------------
# User words
# -----------------------------------------------------------------------------

def test_user_words_are_slices_of_the_wide_sequence():
    words = harness.UserWords(2).upto(3)
    mask = (1 << 64) - 1
    value = harness.WORD_SEED & mask
    for k in range(3):
        assert int(words[k, 0]) == value & 0xFFFFFFFF
        assert int(words[k, 1]) == value >> 32
        value = (value + (harness.WORD_STEP & mask)) & mask


def test_streams_count_lost_repeated_and_wrong_words():
    streams = harness.WordStreams(lanes=2)
    sent = streams.source.upto(40)
    for index in range(10, 20):
        streams.take(0, int(sent[index, 0]), 30, index)
    assert streams.errors([0]) == 0 and streams.received[0] == 10

    streams.take(1, int(sent[5, 1]), 30, 0)
    streams.take(1, int(sent[6, 1]), 30, 1)
    streams.take(1, int(sent[9, 1]), 30, 2)           # 7 and 8 lost
    streams.take(1, int(sent[9, 1]), 30, 3)           # repeated
    streams.take(1, 0xDEADBEEF, 30, 4)                # wrong
    assert streams.lost[1] == 2 and streams.duplicated[1] == 1 and streams.wrong[1] == 1
    assert streams.errors([1]) == 4 and streams.errors([0]) == 0


def test_first_word_never_sent_is_wrong():
    streams = harness.WordStreams(lanes=1)
    streams.take(0, 0x12345678, 10, 0)
    assert streams.wrong[0] == 1


# -----------------------------------------------------------------------------
# Window centring
# -----------------------------------------------------------------------------

def test_window_centring_takes_the_tightest_sampler_either_way():
    ui = harness.UI
    early = np.array([[0.40, 0.30, 0.45, 0.42], [0.30, 0.40, 0.42, 0.45]]) * ui
    late = np.array([[0.20, 0.35, 0.38, 0.33], [0.38, 0.33, 0.20, 0.35]]) * ui
    offset, margin = harness.window_centring(early, late)
    assert np.allclose(offset, [-0.05, -0.05])
    assert np.allclose(margin, [0.20, 0.20])
    offset, _ = harness.window_centring(late, early)
    assert np.allclose(offset, [0.05, 0.05])


# -----------------------------------------------------------------------------
# Ramp planning
# -----------------------------------------------------------------------------


def test_jump_distances_take_the_nearer_line_either_way():
    # LANE_WINDOW already holds the lower of the two lines' low edges and the
    # higher of their high edges, so each distance follows that line alone
    lanes = harness.LANES
    reach = logic_cases.PACKAGE["TRACK_SEARCH_CODES"] + 2
    windows = [{"codes_per_ui": 220, "low_edge": 200, "high_edge": 420} for _ in range(lanes)]
    windows[2]["high_edge"] = 460
    windows[4]["low_edge"] = 50
    windows[5]["low_edge"] = reach - 1
    windows[6]["high_edge"] = 511 - reach + 1
    per_ui = np.full(lanes, 220)
    values = {"i_code": np.full(lanes, 300), "q_code": np.full(lanes, 300)}
    up, down = logic_cases.jump_distances(values, windows, per_ui)
    assert up[0] == (511 - reach) - 420 + 1
    assert down[0] == 200 - reach + 1
    assert up[2] == up[0] - 40 and down[2] == down[0]
    assert down[4] == 50 - reach + 1 and up[4] == up[0]
    assert down[5] == 0 and up[6] == 0
    assert int(np.argmin(up)) == 6 and int(np.argmin(down)) == 5


def test_jumps_are_moves_of_more_than_half_a_ui():
    moves = [(10.0, 3, -1, 250), (20.0, 3, 250, 251), (30.0, 3, 251, 40), (40.0, 5, 100, 310),
             (50.0, 5, 310, 309)]
    assert logic_cases.jumps(moves, 200) == [(30.0, 3, -1), (40.0, 5, 1)]


def test_package_constants_are_read_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("package p;\n  localparam int INTERVAL_MIN = 128;\n  localparam int BURST_WORDS  = 64;\n"
                    "  localparam logic [7:0] MSG = 8'h10;\nendpackage\n")
    assert logic_cases.package_constants(path, ("INTERVAL_MIN", "BURST_WORDS")) == {"INTERVAL_MIN": 128,
                                                                                     "BURST_WORDS": 64}
    with pytest.raises(ValueError, match="TRACK_SEARCH_CODES"):
        logic_cases.package_constants(path, ("INTERVAL_MIN", "TRACK_SEARCH_CODES"))
