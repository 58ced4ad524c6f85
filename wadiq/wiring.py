# =============================================================================
# wiring.py  extracted wiring of the delay pair against the estimate
# =============================================================================

import argparse
import re
from collections import defaultdict
from pathlib import Path

from wadiq.fingers import number
from wadiq.wires import ROOT, WIRES, wire_groups

# Net classes of the pair, by the schematic's names. The extracted pair is
# flat, so a line's a1 is xline_i_a1 and the phase buffer's ibar xphases_ibar.
CLASSES = [
    ("loaded nodes a1 to b4", "delay_line", r"xline_[iq]_[ab][1-4]"),
    ("line inverter nodes", "delay_line", r"xline_[iq]_(in1|in2|start|turn1|turn2|turn|last)"),
    ("line outputs", "delay_line", r"out_[iq]"),
    ("phase buffer nodes", "phase_buffer", r"xphases_[iq](bar|buf|low|high)"),
    ("load cells, per cell", None, r"xline_[iq]_[ab][1-4]_[0-8]"),
    ("phase outputs", None, r"ph[0-3]"),
    ("code inputs", None, r"c[iq][0-8]"),
]


def net_capacitance(text):
    """Total capacitance on each net, every capacitor counted on both its nets."""
    total = defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            value = number(fields[3])
            total[fields[1]] += value
            total[fields[2]] += value
    return total


def cells_per_node(text):
    """Switch fingers behind each load-cell net (the m of its switch)."""
    cells = {}
    for line in text.splitlines():
        match = re.match(r"^x\S+\s+\S+\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_nmos\s.*\bl=0\.13u.*\bm=(\d+)", line, re.I)
        if match and re.fullmatch(CLASSES[4][2], match[1]):
            cells[match[1]] = int(match[2])
    return cells


def estimates():
    """Estimated wire load of each schematic net, by subcircuit, from the
    schematic view's wires file."""
    values = {}
    for subcircuit, lines in wire_groups((ROOT / WIRES).read_text()).items():
        for line in lines:
            fields = line.split()
            values[(subcircuit.lower(), fields[1])] = number(fields[3])
    return values


def class_rows(text):
    total = net_capacitance(text)
    cells = cells_per_node(text)
    estimate = estimates()
    rows = []
    for name, subcircuit, pattern in CLASSES:
        nets = sorted(net for net in total if re.fullmatch(pattern, net))
        if not nets:
            raise ValueError(f"no extracted net of class {name}")
        if name.endswith("per cell"):
            values = [total[net] / cells[net] for net in nets if net in cells]
        else:
            values = [total[net] for net in nets]
        guessed = []
        if subcircuit:
            for net in nets:
                inner = re.sub(r"^(xline_[iq]_|xphases_)", "", net)
                inner = "out" if re.fullmatch(r"out_[iq]", net) else inner
                guessed.append(estimate[(subcircuit, inner)])
        rows.append((name, len(nets), guessed, values))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="extracted wiring of the delay pair against the estimate")
    parser.add_argument("netlist", nargs="?", default="build/layout/delay_pair_merged.spice")
    options = parser.parse_args(arguments)
    text = Path(options.netlist).read_text()
    print(f"| Net class | Nets | Estimated (fF) | Extracted (fF) |")
    print("|---|---|---|---|")
    for name, count, guessed, values in class_rows(text):
        low, high = min(values) * 1e15, max(values) * 1e15
        extracted = f"{low:.2f}" if high - low < 0.005 else f"{low:.2f} to {high:.2f}"
        if guessed:
            g_low, g_high = min(guessed) * 1e15, max(guessed) * 1e15
            estimated = f"{g_low:g}" if g_low == g_high else f"{g_low:g} to {g_high:g}"
        else:
            estimated = "none"
        print(f"| {name} | {count} | {estimated} | {extracted} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
