# =============================================================================
# codes.py  reference and delay codes from block runs
# =============================================================================

from dataclasses import dataclass

import numpy as np

from wadiq.errors import crossing_times
from wadiq.raw import last_plot
from wadiq.retimer_sweep import edge_select
from wadiq.spice import SimulationError, printed_values, run_deck

UI = 390.625e-12
PERIOD = 4 * UI
DAC_CODES = 64
DELAY_CODES = 512
TABLE_STEP = 64
HOLD_PERIODS = 3
PAD_EDGE = 80e-12
START = 1e-9


@dataclass
class Settings:
    ref: int
    clock_ref_i: int
    clock_ref_q: int
    code_i: int
    code_q: int
    edge_sel: int
    high: float
    low: float
    rxclk_after_ph0: float
    delay_range: float

    def report(self):
        return {"pad high (V)": f"{self.high:.4f}", "pad low (V)": f"{self.low:.4f}",
                "reference code": self.ref, "I code": self.code_i, "Q code": self.code_q,
                "edge_sel": self.edge_sel,
                "rxclk320 after ph0 (ps)": f"{self.rxclk_after_ph0 * 1e12:.1f}"}


def rising_crossings(time, wave, level):
    return crossing_times(time, wave, level, "rising")


def code_lines(prefix, width, code):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}"
            for bit in range(width)]


# -----------------------------------------------------------------------------
# Pad levels and reference DAC
# -----------------------------------------------------------------------------

def levels_body():
    lines = [".include benches/channel.sp",
             "vsupply vdd 0 {vdd}",
             "vin in 0 {vdd}",
             "xdriver in pad_tx vdd 0 tx_driver",
             "xesd_tx pad_tx vdd 0 pad_esd",
             "xchannel quiet1_tx pad_tx quiet3_tx quiet1_rx pad_rx quiet3_rx channel3",
             "xquiet1_tx quiet1_tx 0 rx_term", "xquiet3_tx quiet3_tx 0 rx_term",
             "xquiet1_rx quiet1_rx 0 rx_term", "xquiet3_rx quiet3_rx 0 rx_term",
             "xesd_rx pad_rx vdd 0 pad_esd",
             "xterm pad_rx 0 rx_term"]
    lines += code_lines("code", 6, 0)
    lines += ["xdac code0 code1 code2 code3 code4 code5 vref vdd 0 ref_dac",
              ".control",
              "op",
              "let pad_high = v(pad_rx)",
              "print pad_high",
              "alter vin dc=0",
              "op",
              "let pad_low = v(pad_rx)",
              "print pad_low"]
    for code in range(DAC_CODES):
        for bit in range(6):
            lines.append(f"alter vcode{bit} dc={'$&vsupply_level' if (code >> bit) & 1 else 0}")
        lines += ["op", f"let vref_{code} = v(vref)", f"print vref_{code}"]
    lines += [".endc"]
    return "\n".join(lines)


def measure_levels(corner):
    body = levels_body().replace("$&vsupply_level", f"{corner.vdd}")
    _, text = run_deck(corner, "levels", body, title="pad levels and reference DAC")
    values = printed_values(text)
    missing = [name for name in ["pad_high", "pad_low"] + [f"vref_{code}" for code in range(DAC_CODES)]
               if name not in values]
    if missing:
        raise SimulationError(f"levels: {len(missing)} figures not printed, first {missing[0]}")
    dac = np.array([values[f"vref_{code}"] for code in range(DAC_CODES)])
    return values["pad_high"], values["pad_low"], dac


def reference_code(high, low, dac):
    """The DAC code nearest the middle of the pad's two levels."""
    middle = (high + low) / 2
    return int(np.argmin(np.abs(dac - middle)))


# -----------------------------------------------------------------------------
# Clock path against data path
# -----------------------------------------------------------------------------

def table_codes():
    return list(range(0, DELAY_CODES, TABLE_STEP)) + [DELAY_CODES - 1]


def stepped_code_lines(prefix, width, codes, hold, vdd):
    """Code bits that step through a table, one code every hold seconds."""
    lines = []
    for bit in range(width):
        points = []
        for index, code in enumerate(codes):
            level = vdd if (code >> bit) & 1 else 0.0
            begin = START + index * hold
            points += [f"{begin + 10e-12 if index else 0:.6e} {level}", f"{begin + hold:.6e} {level}"]
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 pwl(" + " ".join(points) + ")")
    return lines


def clockpath_body(high, ref, vdd):
    codes = table_codes()
    hold = HOLD_PERIODS * PERIOD
    stop = START + len(codes) * hold
    width = PERIOD / 2 - PAD_EDGE
    lines = [".include spice/lane_rx.sp", ".include spice/clock_rx.sp", ".include spice/delay_pair.sp",
             "vsupply vdd 0 {vdd}"]
    for pad in ("pad_i", "pad_q", "pad_data"):
        lines += [f"v{pad} {pad}_source 0 pulse(0 {2 * high:.4f} {START:.6e} {PAD_EDGE:.3e} {PAD_EDGE:.3e} "
                  f"{width:.6e} {PERIOD:.6e})",
                  f"r{pad} {pad}_source {pad} 50"]
    lines += code_lines("ref", 6, ref)
    lines += stepped_code_lines("code_i", 9, codes, hold, vdd)
    lines += stepped_code_lines("code_q", 9, codes, hold, vdd)
    lines += ["vedge_sel edge_sel 0 0",
              "xclock_rx pad_i pad_q ref0 ref1 ref2 ref3 ref4 ref5 ref0 ref1 ref2 ref3 ref4 ref5 "
              "ck_i ck_q rxclk320 vdd 0 clock_rx",
              "xlane_rx pad_data ck_i ck_q rxclk320 edge_sel ref0 ref1 ref2 ref3 ref4 ref5 "
              + " ".join(f"code_i{bit}" for bit in range(9)) + " "
              + " ".join(f"code_q{bit}" for bit in range(9)) + " "
              + " ".join(f"byte{bit}" for bit in range(8)) + " vdd 0 lane_rx",
              ".save v(ck_i) v(rxclk320) v(xlane_rx.outp) v(xlane_rx.outn) v(xlane_rx.ph0) v(xlane_rx.ph1)",
              ".option klu",
              f".tran 10p {stop:.6e}",
              ".control",
              "set filetype=binary",
              "run",
              "write clockpath.raw",
              ".endc"]
    return "\n".join(lines), codes, hold


def segment_delays(start_times, stop_times, later, earlier):
    """For each window, the last rising edge of later minus the latest edge of
    earlier before it."""
    delays = []
    for begin, end in zip(start_times, stop_times):
        candidates = later[(later > begin) & (later <= end)]
        if not len(candidates):
            raise SimulationError("clock path: no phase edge in a code window")
        edge = candidates[-1]
        before = earlier[earlier <= edge]
        if not len(before):
            raise SimulationError("clock path: no reference edge before a phase edge")
        delays.append(edge - before[-1])
    return np.array(delays)


def unwrapped(delays, period):
    """Delays that grow with the code, with whole periods restored."""
    result = np.array(delays, dtype=float)
    for index in range(1, len(result)):
        while result[index] < result[index - 1] - period / 2:
            result[index] += period
    return result


def centred_code(codes, delays):
    """The code nearest mid-range whose delay is a whole number of UI."""
    codes = np.asarray(codes, dtype=float)
    fine = np.arange(codes[0], codes[-1] + 1)
    delay = np.interp(fine, codes, delays)
    distance = np.abs((delay + UI / 2) % UI - UI / 2)
    candidates = fine[distance <= (distance.min() + 1e-13)]
    local = []
    for code in fine:
        index = int(code - fine[0])
        left = distance[index - 1] if index > 0 else np.inf
        right = distance[index + 1] if index + 1 < len(fine) else np.inf
        if distance[index] <= left and distance[index] <= right and distance[index] < UI / 8:
            local.append(code)
    choices = local or list(candidates)
    middle = (codes[0] + codes[-1]) / 2
    return int(min(choices, key=lambda code: abs(code - middle)))


def measure_clock_path(corner, high, ref):
    body, codes, hold = clockpath_body(high, ref, corner.vdd)
    folder, _ = run_deck(corner, "clockpath", body, title="clock path against data path")
    plot = last_plot(folder / "clockpath.raw")
    time = plot["time"]
    vdd = corner.vdd
    data = rising_crossings(time, plot["v(xlane_rx.outp)"] - plot["v(xlane_rx.outn)"], 0.0)
    clock = rising_crossings(time, plot["v(ck_i)"], vdd / 2)
    byte_clock = rising_crossings(time, plot["v(rxclk320)"], vdd / 2)
    begins = START + np.arange(len(codes)) * hold + (HOLD_PERIODS - 1) * PERIOD
    ends = begins + PERIOD
    result = {}
    for name, node in (("i", "v(xlane_rx.ph0)"), ("q", "v(xlane_rx.ph1)")):
        phase = rising_crossings(time, plot[node], vdd / 2)
        result[f"data_{name}"] = unwrapped(segment_delays(begins, ends, phase, data), PERIOD)
        result[f"clock_{name}"] = unwrapped(segment_delays(begins, ends, phase, clock), PERIOD)
    result["divider"] = np.array([edge - clock[clock <= edge][-1] for edge in byte_clock
                                  if len(clock[clock <= edge])])
    if not len(result["divider"]):
        raise SimulationError("clock path: rxclk320 never rose")
    return codes, result


# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

def derive(corner):
    high, low, dac = measure_levels(corner)
    ref = reference_code(high, low, dac)
    codes, delays = measure_clock_path(corner, high, ref)
    code_i = centred_code(codes, delays["data_i"])
    code_q = centred_code(codes, delays["data_q"])
    clock_delay = np.interp(code_i, codes, delays["clock_i"])
    rxclk_after_ph0 = (float(np.median(delays["divider"])) - clock_delay) % PERIOD
    delay_range = min(delays[f"clock_{line}"][-1] - delays[f"clock_{line}"][0] for line in ("i", "q"))
    return Settings(ref=ref, clock_ref_i=ref, clock_ref_q=ref, code_i=code_i, code_q=code_q,
                    edge_sel=edge_select(rxclk_after_ph0), high=high, low=low,
                    rxclk_after_ph0=rxclk_after_ph0, delay_range=delay_range)
