# =============================================================================
# crossed_lane.py  lane segment with split transmit and receive supplies
# =============================================================================

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from model import parameters
from wadiq.characterise import characterised_table, measure_levels
from wadiq.lane import REFERENCE_LANE, codes_text, run_lane, trained_codes
from wadiq.spice import SimulationError, corner_from_environment
from wadiq.train import TrainingError, train

ROOT = Path(__file__).resolve().parents[1]
TYPICAL_TABLE = ROOT / "model" / "tables" / "tt_1p20V_25C.json"

# About 8 CPU minutes of transistor lane per segment.
BYTES = 24

# The specification's supply range, 1.2 V within 5 %
SUPPLY_LOW = 1.14
SUPPLY_HIGH = 1.26


def receive_supply(environment=None):
    """The receiving die's supply from the corner's vdd_rx parameter."""
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_VDD_RX", "").strip()
    if not text:
        raise SimulationError("SIGNOFF_VDD_RX unset: the corner needs params = {vdd_rx = ...}")
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD_RX = {text!r} is not a number") from None
    if not (math.isfinite(value) and SUPPLY_LOW - 1e-9 <= value <= SUPPLY_HIGH + 1e-9):
        raise SimulationError(f"SIGNOFF_VDD_RX = {value} V lies outside {SUPPLY_LOW} to {SUPPLY_HIGH} V")
    return value


def receive_corner(corner, vdd_rx):
    """The corner as the receiving die sees it: the same models with vdd set
    to the receive supply, in a folder of its own."""
    folder = corner.folder / "receive"
    folder.mkdir(parents=True, exist_ok=True)
    text = corner.header.read_text()
    text, count = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd_rx:g}", text)
    if count != 1:
        raise SimulationError(f"{corner.header}: expected one .param vdd line, found {count}")
    header = folder / "header.spice"
    header.write_text(text)
    return dataclasses.replace(corner, vdd=vdd_rx, header=header, folder=folder)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m wadiq.crossed_lane")
    parser.add_argument("--receive-table", action="store_true",
                        help="train on a table characterised at the receiving die's own supply")
    options = parser.parse_args(arguments)

    corner = corner_from_environment()
    vdd_rx = receive_supply()
    print(f"# supplies: transmitting die {corner.vdd:.3f} V, receiving die {vdd_rx:.3f} V, "
          f"{corner.process} at {corner.temp:g} C")

    # Codes from the logic trained on the model, as at power-up
    table_path = TYPICAL_TABLE
    if options.receive_table:
        receiving = receive_corner(corner, vdd_rx)
        ledger = {}
        table_path = characterised_table(receiving, f"crossed_lane at {corner.name}", receiving.folder / "table.json",
                                         ledger)
        print(f"# characterisation at {vdd_rx:.3f} V: {sum(ledger.values()):.0f} CPU s")
    training = train(table_path, corner.folder / "training")
    settings = trained_codes(training, parameters.load(table_path))
    print(f"# training on {table_path}: {training.cpu_seconds:.0f} CPU s")
    print(f"# trained codes of lane {REFERENCE_LANE}: {codes_text(settings)}")

    # Neighbours swing as the transmitting die's own driver
    ledger = {}
    levels = measure_levels(corner, ledger)
    level_50 = levels["drive_high"]
    print(f"# driver into 50 ohm at {corner.vdd:.3f} V: {level_50:.4f} V ({sum(ledger.values()):.0f} CPU s)")

    result = run_lane(corner, settings, level_50, name="lane", byte_count=BYTES, vdd_rx=vdd_rx)
    print(f"# transistor lane: {result.cpu_seconds:.0f} CPU s, {BYTES} bytes, {result.count.errors} errors "
          f"in {result.count.compared} bits, latency {result.count.latency} bits")
    for name, value in result.powers.items():
        print(f"# power {name}: {value * 1e3:.3f} mW")
    print(f"# eye at the amplifier output: {result.amp.height * 1e3:.1f} mV, {result.amp.width:.4f} UI")

    print(f"prbs_errors = {result.count.errors}")
    print(f"prbs_bits = {result.count.compared}")
    print(f"eye_height_mv = {result.pad.height * 1e3:.1f}")
    print(f"eye_width_ui = {result.pad.width:.4f}")
    print(f"energy_pj_per_bit = {result.per_bit * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrainingError, ValueError) as error:
        print(f"crossed_lane: {error}", file=sys.stderr)
        sys.exit(1)
