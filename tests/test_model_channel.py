# =============================================================================
# test_model_channel.py  channel model against closed forms and ngspice
# =============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import rx, tx
from model.channel import (CHANNEL_DECK, ChannelError, Ladder, evaluate, lane_responses, read_deck,
                           s21, transfer)
from model.parameters import load
from model.port import UI
from wadiq import channel as spice_channel
from wadiq.raw import last_plot

CASE = Path(__file__).parent / "cases" / "model_table_typical.json"


@pytest.fixture(scope="module")
def ladder():
    return Ladder.from_deck()


def lossless_deck(folder):
    """channel3 with no resistance, no loss and no coupling: a pure delay."""
    text = CHANNEL_DECK.read_text()
    for name, value in (("rdc", "1e-12"), ("tandelta", "1e-12"), ("kadjacent", "0"),
                        ("kacross", "0"), ("cm", "0")):
        text, count = re.subn(rf"^\.param\s+{name}\s*=\s*\S+", f".param {name} = {value}", text, flags=re.M)
        assert count == 1
    path = folder / "lossless.sp"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Reading the deck
# -----------------------------------------------------------------------------

def test_params_are_read_from_the_deck(ladder):
    _, params = read_deck()
    assert params["step"] == params["length"] / params["sections"]
    assert ladder.rseries == pytest.approx(params["rdc"] * params["step"])
    assert ladder.lext == pytest.approx(params["lext"] * params["step"])
    assert ladder.coupling[0, 1] == params["kadjacent"]
    assert ladder.coupling[0, 2] == params["kacross"]
    assert [kind for kind, _ in ladder.sections].count("series") == params["sections"]
    assert ladder.sections[0] == ("shunt", 0.5) and ladder.sections[-1] == ("shunt", 0.5)


def test_expressions():
    assert evaluate("{2*a + b/4}", {"a": 1.5, "b": 8}) == 5.0
    assert evaluate("-3e-12", {}) == -3e-12
    with pytest.raises(ChannelError, match="not defined"):
        evaluate("{nope*2}", {})
    with pytest.raises(ChannelError, match="unsupported"):
        evaluate("{__import__('os')}", {})


def test_missing_and_garbled_decks(tmp_path):
    with pytest.raises(ChannelError, match="no channel deck"):
        read_deck(tmp_path / "none.sp")
    broken = tmp_path / "broken.sp"
    broken.write_text(CHANNEL_DECK.read_text().replace(".subckt shunt", ".subckt shunted"))
    with pytest.raises(ChannelError, match="shunt"):
        read_deck(broken)
    unended = tmp_path / "unended.sp"
    unended.write_text(CHANNEL_DECK.read_text().replace(".ends channel3", ""))
    with pytest.raises(ChannelError, match="never ends"):
        read_deck(unended)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_dc_transfer_is_the_resistive_divider(ladder):
    _, params = read_deck()
    resistance = params["rdc"] * params["length"]
    assert abs(s21(ladder, np.array([0.0]))[0]) == pytest.approx(100 / (100 + resistance), rel=1e-9)


def test_pure_delay_channel(tmp_path):
    lossless = Ladder.from_deck(lossless_deck(tmp_path))
    _, params = read_deck()
    impedance = np.sqrt(params["lext"] / params["ctotal"])
    delay = params["length"] * np.sqrt(params["lext"] * params["ctotal"])

    frequency = np.linspace(0.0, 5e9, 251)
    response = 2 * transfer(lossless, frequency, impedance, impedance)[:, 1, 1]
    assert np.max(np.abs(np.abs(response) - 1)) < 2e-3
    phase = np.unwrap(np.angle(response))
    group = -np.gradient(phase, 2 * np.pi * frequency)
    assert np.all(np.abs(group[1:] / delay - 1) < 5e-3)
    neighbour = transfer(lossless, frequency, impedance, impedance)[:, 1, 0]
    assert np.max(np.abs(neighbour)) < 1e-6

    # a one-UI pulse arrives whole, one delay later, at half the EMF
    spacing = 20e6
    frequency = np.arange(0.0, 40e9 + 1, spacing)
    edge = 40e-12
    far = (transfer(lossless, frequency, impedance, impedance)[:, 1, 1]
           * tx.pulse_spectrum(frequency, UI, edge, 1.0))
    count = 32768
    volts = np.fft.irfft(far, count) * count * spacing
    time = np.arange(count) / (count * spacing)
    above = time[volts > 0.25]
    top = (time > above[0] + 100e-12) & (time < above[-1] - 100e-12)
    assert np.mean(volts[top]) == pytest.approx(0.5, abs=0.005)
    assert above[0] == pytest.approx(delay, abs=2e-12)
    assert above[-1] - above[0] == pytest.approx(UI, abs=3e-12)


def test_loss_at_nyquist_matches_the_datasheet(ladder):
    loss = -20 * np.log10(np.abs(s21(ladder, np.array([1.28e9]))[0]))
    assert loss == pytest.approx(3.0, abs=0.05)


def test_lane_pulse_levels():
    table = load(CASE)
    responses = lane_responses(table)
    front = rx.sampler_input(table, responses)
    _, params = read_deck()
    resistance = params["rdc"] * params["length"]
    steady = tx.emf(table) * table.term.resistance_ohm / (table.tx.rout_ohm + resistance
                                                             + table.term.resistance_ohm)
    ones = sum(np.interp(UI / 2 + k * UI, responses.time, responses.pulse) for k in range(-40, 40))
    assert ones == pytest.approx(steady, rel=1e-3)
    # the amplifier's poles keep the DC level and the table's pad-to-amplifier delay
    ones = sum(np.interp(UI / 2 + k * UI, front.time, front.pulse) for k in range(-40, 40))
    assert ones == pytest.approx(steady, rel=1e-3)
    assert front.pole_delay_s + front.extra_delay_s == pytest.approx(table.data_path.pad_to_amp_s)


def test_driver_edge_is_met_at_the_pad():
    table = load(CASE)
    ramp = tx.source_edge(table)
    tau = tx.pad_time_constant(table)
    assert tx.rise_20_80(ramp, tau) == pytest.approx(table.tx.rise_s, rel=1e-6)
    assert 0.8 * table.tx.rise_s / 0.6 < ramp < table.tx.rise_s / 0.6
    with pytest.raises(ValueError, match="faster than the pad"):
        tx.source_ramp(1e-12, tau)


# -----------------------------------------------------------------------------
# Against ngspice
# -----------------------------------------------------------------------------

def test_ladder_matches_ngspice_ac(ladder, tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "ac.sp").write_text(spice_channel.ac_deck("ac.raw"))
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    plot = last_plot(tmp_path / "ac.raw")
    frequency = np.real(plot["frequency"])
    cases = {"bare": (0.0, 0.0, 1, 2), "pads": (200e-15, 200e-15, 1, 2), "pulse": (0.0, 200e-15, 1, 2),
             "left": (0.0, 200e-15, 0, 1), "right": (0.0, 200e-15, 2, 3)}
    for tag, (near, far, driven, line) in cases.items():
        spice = 2 * plot[f"v({tag}_far2)"] / plot[f"v({tag}_emf{line})"]
        model = s21(ladder, frequency, near, far, driven=driven)
        assert np.max(np.abs(model - spice)) < 1e-9, tag
