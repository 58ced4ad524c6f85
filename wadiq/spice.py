# =============================================================================
# spice.py  ngspice runs inside a sign-off command bench
# =============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    """The corner, model header and cell netlist that signoff hands a command."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    corner = Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                    float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                    Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    Path(os.environ["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return corner


# -----------------------------------------------------------------------------
# Deck lines
# -----------------------------------------------------------------------------

def code_sources(prefix, code, width, vdd):
    """Static code bits, each through 1 kohm, as flops drive them."""
    lines = []
    for bit in range(width):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"v{prefix}{bit} {prefix}{bit}_source 0 {level}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
    return lines


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


# -----------------------------------------------------------------------------
# Cell netlist
# -----------------------------------------------------------------------------

def defines(netlist, subcircuit):
    text = Path(netlist).read_text(errors="replace")
    return re.search(rf"^\s*\.subckt\s+{subcircuit}\b", text, re.I | re.M) is not None


def pair_net(netlist, path):
    """A net inside the delay pair as the cell netlist names it. An extracted
    pair is flat, so xpair.xline_i.turn becomes xpair.xline_i_turn."""
    instance, _, inner = path.partition(".")
    if defines(netlist, "delay_pair") and not defines(netlist, "delay_line"):
        return f"{instance}.{inner.replace('.', '_')}"
    return path


# -----------------------------------------------------------------------------
# Running a deck
# -----------------------------------------------------------------------------

_FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|could not find|no such command|unknown subckt|"
                    r"too (few|many) parameters", re.I | re.M)


def run_deck(corner, name, body, title=None):
    """Write a deck that includes the corner's header and cells, run ngspice
    in a folder of its own and return (folder, log text)."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    lines = [f"* {title or name} at {corner.name}",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             body.rstrip(),
             ".end"]
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = result.stdout
    log.write_text(text)
    problems = [line.strip() for line in text.splitlines() if _FATAL.search(line)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {detail}")
    return folder, text


def printed_values(text):
    """Lines of the form 'name = number' that a deck printed, last one wins."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return values
