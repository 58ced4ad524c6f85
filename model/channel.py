# =============================================================================
# channel.py  coupled channel from the RLGC ladder of channel3
# =============================================================================

import ast
import operator
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import tx
from model.port import UI

ROOT           = Path(__file__).resolve().parents[1]
CHANNEL_DECK   = ROOT / "benches" / "channel.sp"

FREQUENCY_STEP = 20e6             # 50 ns of record, far beyond the pulse's tail
FREQUENCY_STOP = 40e9
TIME_STEP      = UI / 256         # 32768 points with the step above
LEAD           = 5e-9             # record starts this long before the pulse
VICTIM         = 1                # middle line of channel3
LINES          = 3


class ChannelError(ValueError):
    """The channel deck could not be read as a ladder."""


# -----------------------------------------------------------------------------
# Reading the deck
# -----------------------------------------------------------------------------

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, scope):
    """Value of a SPICE number or {expression} over the names in scope."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise ChannelError(f"cannot read {text!r}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise ChannelError(f"{node.id!r} is not defined in the channel deck")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise ChannelError(f"unsupported term in {text!r}")

    return walk(tree)


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    cards: list       # (name, nodes, value or instance) as written


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_deck(path=CHANNEL_DECK):
    """Subcircuits of the deck and the .param values of channel3."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no channel deck")
    subcircuits = {}
    stack = []
    params = {}
    for line in _logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            ports = [word for word in words[2:] if "=" not in word]
            stack.append(Subcircuit(words[1], ports, defaults, []))
        elif keyword == ".ends":
            if not stack:
                raise ChannelError(f"{path}: .ends without .subckt")
            done = stack.pop()
            subcircuits[done.name] = done
        elif keyword == ".param":
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(.+)", line, re.I)
            if not match:
                raise ChannelError(f"{path}: cannot read {line!r}")
            params[match[1]] = evaluate(match[2], params)
        elif stack:
            stack[-1].cards.append(words)
    if stack:
        raise ChannelError(f"{path}: .subckt {stack[-1].name} never ends")
    for name in ("channel3", "conductor", "dielectric", "series", "shunt"):
        if name not in subcircuits:
            raise ChannelError(f"{path}: no subcircuit {name}")
    return subcircuits, params


def _card(subcircuit, name):
    for words in subcircuit.cards:
        if words[0].lower() == name:
            return words
    raise ChannelError(f"{subcircuit.name}: no element {name}")


def _value(subcircuit, name, scope):
    return evaluate(_card(subcircuit, name)[-1], scope)


def _instance_params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


# -----------------------------------------------------------------------------
# Ladder
# -----------------------------------------------------------------------------

@dataclass
class Ladder:
    """Element values of one section of channel3 and the order of sections."""
    rseries: float       # conductor: DC part
    rskin: float         # conductor: skin branch R || L
    lskin: float
    lext: float          # external inductance of each line
    coupling: np.ndarray # 3 x 3 inductive coupling factors
    ground_caps: list    # functions of share giving each line's dielectric capacitance
    mutual_caps: dict    # (i, j) to capacitance at share 1
    dielectric: tuple    # (rpole factor, cpole factor) as functions of cap
    sections: list       # ("shunt", share) or ("series", None), near to far

    @classmethod
    def from_deck(cls, path=CHANNEL_DECK):
        subcircuits, params = read_deck(path)
        conductor = subcircuits["conductor"]
        series = subcircuits["series"]
        shunt = subcircuits["shunt"]
        dielectric = subcircuits["dielectric"]

        rseries = _value(conductor, "rseries", params)
        rskin = _value(conductor, "rskin", params)
        lskin = _value(conductor, "lskin", params)

        lext_values = [_value(series, f"lext{line}", params) for line in (1, 2, 3)]
        if max(lext_values) != min(lext_values):
            raise ChannelError("series: lines with unequal external inductance")
        coupling = np.eye(LINES)
        for words in series.cards:
            if words[0].lower().startswith("k"):
                first, second = (int(name[-1]) - 1 for name in words[1:3])
                coupling[first, second] = coupling[second, first] = evaluate(words[3], params)

        def ground(line):
            words = _card(shunt, f"xdielectric{line}")
            text = _instance_params(words)["cap"]
            return lambda share: evaluate(text, {**params, "share": share})

        mutual = {}
        for words in shunt.cards:
            if words[0].lower().startswith("c"):
                first, second = (shunt.ports.index(node) for node in words[1:3])
                mutual[(first, second)] = evaluate(words[3], {**params, "share": 1.0})

        def pole(name):
            text = _card(dielectric, name)[-1]
            return lambda cap: evaluate(text, {**params, "cap": cap})

        sections = []
        for words in subcircuits["channel3"].cards:
            kind = words[-1].lower() if "=" not in words[-1] else words[-2].lower()
            if kind == "shunt":
                share = float(_instance_params(words).get("share", shunt.defaults.get("share", 1)))
                sections.append(("shunt", share))
            elif kind == "series":
                sections.append(("series", None))
        if not sections or sections[0][0] != "shunt" or sections[-1][0] != "shunt":
            raise ChannelError("channel3: ladder must start and end with a shunt")

        return cls(rseries, rskin, lskin, lext_values[0], coupling,
                   [ground(line) for line in (1, 2, 3)], mutual,
                   (pole("rpole"), pole("cpole")), sections)

    # per-section immittances
    def conductor_impedance(self, omega):
        """rseries + (rskin || j omega lskin)."""
        jwl = 1j * omega * self.lskin
        return self.rseries + self.rskin * jwl / (self.rskin + jwl)

    def series_impedance(self, omega):
        """3 x 3 series impedance of one section: conductors and coupled lext."""
        inductance = self.lext * self.coupling
        z = 1j * omega[:, None, None] * inductance[None]
        z += self.conductor_impedance(omega)[:, None, None] * np.eye(LINES)[None]
        return z

    def dielectric_admittance(self, omega, cap):
        """cinf plus one Debye branch rpole in series with cpole."""
        rpole = self.dielectric[0](cap)
        cpole = self.dielectric[1](cap)
        jw = 1j * omega
        return jw * cap + jw * cpole / (1 + jw * rpole * cpole)

    def shunt_admittance(self, omega, share):
        """3 x 3 nodal admittance of one shunt with the given share."""
        y = np.zeros((omega.size, LINES, LINES), dtype=complex)
        for line in range(LINES):
            y[:, line, line] = self.dielectric_admittance(omega, self.ground_caps[line](share))
        for (first, second), cap in self.mutual_caps.items():
            admittance = 1j * omega * cap * share
            y[:, first, first] += admittance
            y[:, second, second] += admittance
            y[:, first, second] -= admittance
            y[:, second, first] -= admittance
        return y

    def abcd(self, frequency):
        """6 x 6 chain matrix of the whole ladder, near to far."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        eye = np.broadcast_to(np.eye(LINES), (omega.size, LINES, LINES))
        zero = np.zeros_like(eye)
        series = self.series_impedance(omega)
        chain = np.broadcast_to(np.eye(2 * LINES, dtype=complex), (omega.size, 6, 6)).copy()
        for kind, share in self.sections:
            if kind == "series":
                step = np.block([[eye, series], [zero, eye]])
            else:
                step = np.block([[eye, zero], [self.shunt_admittance(omega, share), eye]])
            chain = chain @ step
        return chain


def transfer(ladder, frequency, source_ohm, load_ohm, near_pad_f=0.0, far_pad_f=0.0):
    """Far-end voltages per unit source EMF, H[f, far line, driven line], with
    every line driven through source_ohm and loaded by load_ohm, and a pad
    capacitance at each end."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    eye = np.eye(LINES)[None]
    chain = ladder.abcd(frequency)
    near_pad = 1j * omega[:, None, None] * near_pad_f * eye
    a, b = chain[:, :3, :3], chain[:, :3, 3:]
    c, d = chain[:, 3:, :3], chain[:, 3:, 3:]
    c = c + near_pad @ a
    d = d + near_pad @ b
    load = (1 / load_ohm + 1j * omega[:, None, None] * far_pad_f) * eye
    matrix = a + b @ load + source_ohm * (c + d @ load)
    return np.linalg.inv(matrix)


# -----------------------------------------------------------------------------
# Lane responses
# -----------------------------------------------------------------------------

@dataclass
class Responses:
    """Pad voltages of the data lane for one-UI pulses, on a time grid that
    starts LEAD before the driven EMF pulse's first 50 % point (time 0)."""
    frequency: np.ndarray
    transfer: np.ndarray      # far line 2 per EMF of lines 1, 2, 3
    spectrum: np.ndarray      # EMF spectrum of one pulse of high level
    step: float
    time: np.ndarray
    pulse: np.ndarray         # data lane's own pulse at its pad
    neighbours: np.ndarray    # 2 x time: pulses of lines 1 and 3 at line 2's pad
    emf: float                # source EMF of a one
    edge: float               # 0-100 % source edge

    def waveform(self, spectrum, axis=0):
        """Inverse transform of a one-sided spectrum onto the time grid."""
        count = self.time.size
        spacing = self.frequency[1] - self.frequency[0]
        shift = np.exp(-2j * np.pi * self.frequency * LEAD)
        shape = [1] * np.ndim(spectrum)
        shape[axis] = -1
        return np.fft.irfft(spectrum * shift.reshape(shape), count, axis=axis) * count * spacing


def lane_responses(table, ladder=None, frequency_step=FREQUENCY_STEP,
                   frequency_stop=FREQUENCY_STOP, step=TIME_STEP):
    """The data lane's pad pulse and the neighbours' coupled pulses, through
    the TX's Thevenin source, a pad at each end and rx_term at the far end."""
    ladder = ladder or Ladder.from_deck()
    count = int(round(1 / (frequency_step * step)))
    if count < 2 * frequency_stop / frequency_step:
        raise ValueError("time step coarser than the frequency sweep resolves")
    frequency = np.arange(0.0, frequency_stop + frequency_step / 2, frequency_step)

    rout = table.tx.rout_ohm
    pad = table.pad.capacitance_f
    response = transfer(ladder, frequency, rout, table.term.resistance_ohm, pad, pad)[:, VICTIM, :]
    spectrum = tx.pulse_spectrum(frequency, UI, tx.source_edge(table), tx.emf(table))
    time = np.arange(count) * step - LEAD
    result = Responses(frequency, response, spectrum, step, time, None, None,
                       tx.emf(table), tx.source_edge(table))
    volts = result.waveform(response * spectrum[:, None])
    result.pulse = volts[:, VICTIM]
    result.neighbours = np.stack([volts[:, 0], volts[:, 2]])
    return result


def s21(ladder, frequency, near_pad_f=0.0, far_pad_f=0.0, driven=VICTIM, port_ohm=50.0):
    """S21 into line 2's far end between matched ports."""
    return 2 * transfer(ladder, frequency, port_ohm, port_ohm, near_pad_f, far_pad_f)[:, VICTIM, driven]
