# =============================================================================
# lane.py  transistor lane testbench at one corner
# =============================================================================

import resource
import sys
from dataclasses import dataclass

import numpy as np

from model import centring, clock, parameters, rx
from model.channel import lane_responses
from model.waveform import eyes as model_eyes
from wadiq import energy, errors, eye
from wadiq.characterise import characterised_table
from wadiq.prbs import prbs7, to_bytes
from wadiq.pwl import bit_points, pwl_source
from wadiq.raw import last_plot
from wadiq.spice import SimulationError, bus, code_sources, corner_from_environment, run_deck
from wadiq.train import TrainingError, train

# -----------------------------------------------------------------------------
# Timing of the port
# -----------------------------------------------------------------------------

UI = 390.625e-12
PERIOD = 4 * UI
BYTE_PERIOD = 8 * UI
BIT_RATE = 1 / UI
EDGE = 40e-12
SOURCE_OHMS = 50
START = 1e-9

# Every bench edge starts on a grid of half a UI, so the sources' breakpoints
# coincide and ngspice is not made to cut its step between near neighbours.
GRID = UI / 2
BYTE_LAUNCH = GRID + EDGE / 2
NEIGHBOUR_LAG = GRID + EDGE / 2

BYTES = 67
TAIL = 4e-9
WARM_UP = 4e-9
MIN_COMPARED = 100
MAX_LATENCY = 64

# reltol and trtol trade about half of the Newton iterations for a common
# delay of 7 to 13 ps on every edge, clock and data alike (design note 6.6).
SIMULATOR_OPTIONS = "klu reltol=2e-3 trtol=25"
MAX_STEP = 20e-12

DATA_SEED = 0x7F
NEIGHBOUR_SEEDS = (0x15, 0x4B)
REFERENCE_LANE = 7

HIGHER_LEVELS = ["spice/lane_tx.sp", "spice/lane_rx.sp", "spice/clock_rx.sp",
                 "benches/channel.sp"]


# -----------------------------------------------------------------------------
# Bench sources
# -----------------------------------------------------------------------------

def phase_sources(vdd):
    """Eight 640 MHz phases at 45 degree steps and clk320, each through 50 ohm."""
    lines = []
    for phase in range(8):
        delay = START + phase * GRID
        width = PERIOD / 2 - EDGE
        lines.append(f"vphase{phase} phase{phase}_source 0 pulse(0 {vdd} {delay:.9e} {EDGE:.3e} "
                     f"{EDGE:.3e} {width:.9e} {PERIOD:.9e})")
        lines.append(f"rphase{phase} phase{phase}_source phase{phase} {SOURCE_OHMS}")
    width = BYTE_PERIOD / 2 - EDGE
    lines.append(f"vclk320 clk320_source 0 pulse(0 {vdd} {START:.9e} {EDGE:.3e} {EDGE:.3e} "
                 f"{width:.9e} {BYTE_PERIOD:.9e})")
    lines.append(f"rclk320 clk320_source clk320 {SOURCE_OHMS}")
    return lines


def byte_sources(bits, vdd):
    """The byte stream d0..d7, launched after each clk320 rising edge."""
    rows = to_bytes(bits)
    lines = []
    for position in range(8):
        times, values = bit_points(rows[:, position], BYTE_PERIOD, EDGE, 0.0, vdd,
                                   start=START + BYTE_LAUNCH)
        lines.append(pwl_source(f"vdata{position}", f"data{position}_source", "0", times, values))
        lines.append(f"rdata{position} data{position}_source data{position} {SOURCE_OHMS}")
    return lines


def neighbour_sources(bits_by_neighbour, level_50):
    """PRBS neighbours with the lane's edges through 50 ohm, each giving the
    driver's own level into a 50 ohm load."""
    lines = []
    for index, bits in bits_by_neighbour.items():
        times, values = bit_points(bits, UI, EDGE, 0.0, 2 * level_50, start=START + NEIGHBOUR_LAG)
        lines.append(pwl_source(f"vneighbour{index}", f"neighbour{index}_source", "0", times, values))
        lines.append(f"rneighbour{index} neighbour{index}_source neighbour{index}_tx {SOURCE_OHMS}")
        lines.append(f"xneighbour_tx_esd{index} neighbour{index}_tx vdd_tx_clock 0 pad_esd")
        lines.append(f"xneighbour_rx_esd{index} neighbour{index}_rx vdd_rx_clock 0 pad_esd")
        lines.append(f"xneighbour_term{index} neighbour{index}_rx 0 rx_term")
    return lines


# -----------------------------------------------------------------------------
# Lane deck
# -----------------------------------------------------------------------------

def codes_text(codes):
    return (f"ref {codes.ref_code}, clock refs {codes.clock_ref_i}/{codes.clock_ref_q}, "
            f"I {codes.i_code}, Q {codes.q_code}, edge_sel {codes.edge_sel}")


def lane_body(vdd, settings, sent_bits, neighbour_bits, stop, level_50, vdd_rx=None):
    """The whole lane with both clock lanes. vdd_rx, when given, supplies the
    receiving die apart from the transmitting one."""
    vdd_rx = vdd if vdd_rx is None else vdd_rx
    lines = [f".include {path}" for path in HIGHER_LEVELS]
    lines += ["",
              "* supplies",
              f"vtx_data  vdd_tx_data  0 {vdd}",
              f"vtx_clock vdd_tx_clock 0 {vdd}",
              f"vrx_data  vdd_rx_data  0 {vdd_rx}",
              f"vrx_clock vdd_rx_clock 0 {vdd_rx}",
              "", "* transmit phases and data"]
    lines += phase_sources(vdd)
    lines += byte_sources(sent_bits, vdd)

    lines += ["", "* transmit data lane",
              f"xtx_data {bus('data', 8)} clk320 phase0 phase2 phase4 phase6 data_tx vdd_tx_data 0 lane_tx",
              "", "* transmit clock lanes, I = 1100 and Q = 0110 on the odd phases",
              "xtx_mux_i vdd_tx_clock vdd_tx_clock 0 0 phase1 phase3 phase5 phase7 mux_i vdd_tx_clock 0 tx_mux",
              "xtx_drv_i mux_i clock_i_tx vdd_tx_clock 0 tx_driver",
              "xtx_esd_i clock_i_tx vdd_tx_clock 0 pad_esd",
              "xtx_mux_q 0 vdd_tx_clock vdd_tx_clock 0 phase1 phase3 phase5 phase7 mux_q vdd_tx_clock 0 tx_mux",
              "xtx_drv_q mux_q clock_q_tx vdd_tx_clock 0 tx_driver",
              "xtx_esd_q clock_q_tx vdd_tx_clock 0 pad_esd"]

    lines += ["", "* neighbours of the data lane"]
    lines += neighbour_sources(neighbour_bits, level_50)

    lines += ["", "* channels, clock lanes with quiet neighbours held by 50 ohm",
              "xchannel_data neighbour1_tx data_tx neighbour3_tx neighbour1_rx data_rx neighbour3_rx channel3"]
    for lane in ("i", "q"):
        lines += [f"xchannel_{lane} quiet_{lane}1_tx clock_{lane}_tx quiet_{lane}3_tx "
                  f"quiet_{lane}1_rx clock_{lane}_rx quiet_{lane}3_rx channel3"]
        for side in ("1_tx", "3_tx", "1_rx", "3_rx"):
            lines.append(f"xquiet_{lane}{side} quiet_{lane}{side} 0 rx_term")

    lines += ["", "* receive clock lanes and data lane"]
    lines += code_sources("clock_ref_i", settings.clock_ref_i, 6, vdd_rx)
    lines += code_sources("clock_ref_q", settings.clock_ref_q, 6, vdd_rx)
    lines += code_sources("ref", settings.ref_code, 6, vdd_rx)
    lines += code_sources("code_i", settings.i_code, 9, vdd_rx)
    lines += code_sources("code_q", settings.q_code, 9, vdd_rx)
    lines += code_sources("edge_sel", settings.edge_sel, 1, vdd_rx)
    lines += [f"xclock_rx clock_i_rx clock_q_rx {bus('clock_ref_i', 6)} {bus('clock_ref_q', 6)} "
              "ck_i ck_q rxclk320 vdd_rx_clock 0 clock_rx",
              f"xlane_rx data_rx ck_i ck_q rxclk320 edge_sel0 {bus('ref', 6)} {bus('code_i', 9)} "
              f"{bus('code_q', 9)} {bus('byte', 8)} vdd_rx_data 0 lane_rx"]

    saved = ["v(data_rx)", "v(rxclk320)", "v(ck_i)", "v(xlane_rx.ph0)", "v(xlane_rx.outp)", "v(xlane_rx.outn)"]
    saved += [f"v(byte{bit})" for bit in range(8)]
    saved += ["i(vtx_data)", "i(vtx_clock)", "i(vrx_data)", "i(vrx_clock)"]
    lines += ["", ".save " + " ".join(saved),
              f".option {SIMULATOR_OPTIONS}",
              f".tran {MAX_STEP:.3e} {stop:.9e}",
              ".control",
              "set filetype=binary",
              "run",
              "write lane.raw",
              ".endc"]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@dataclass
class LaneResult:
    count: errors.ErrorCount
    pad: eye.Eye
    amp: eye.Eye
    powers: dict
    per_bit: float
    cpu_seconds: float


def measure(plot, vdd, vdd_rx, sent_bits, stop):
    time = plot["time"]
    window = (time >= WARM_UP) & (time <= stop)

    sampled = errors.sample_bus(time, [plot[f"v(byte{bit})"] for bit in range(8)],
                                plot["v(rxclk320)"], vdd_rx / 2, BYTE_PERIOD / 2, WARM_UP, vdd_rx)
    received = errors.bytes_to_bits(sampled)
    skipped = int((WARM_UP - START) / UI)
    count = errors.count_errors(sent_bits[skipped:], received, MAX_LATENCY, MIN_COMPARED)

    first_edge = START + (skipped + 1) * UI
    amplifier = plot["v(xlane_rx.outp)"] - plot["v(xlane_rx.outn)"]
    pad, amp = (eye.eye_opening(time[window], wave[window], UI, sent_bits[skipped + 1:],
                                first_edge, MAX_LATENCY, 1e-12)
                for wave in (plot["v(data_rx)"], amplifier))

    whole = (time >= WARM_UP) & (time <= WARM_UP + np.floor((stop - TAIL - WARM_UP) / BYTE_PERIOD) * BYTE_PERIOD)
    supplies = {"tx_data": vdd, "tx_clock": vdd, "rx_data": vdd_rx, "rx_clock": vdd_rx}
    powers = {name: energy.average_power(time[whole], plot[f"i(v{name})"][whole], volts)
              for name, volts in supplies.items()}
    per_bit = energy.energy_per_bit([powers["tx_data"], powers["rx_data"]],
                                    [powers["tx_clock"], powers["rx_clock"]], BIT_RATE)
    return count, pad, amp, powers, per_bit


def lane_bits(byte_count=BYTES):
    sent = prbs7(8 * byte_count, seed=DATA_SEED)
    neighbours = {index: prbs7(8 * byte_count + 64, seed=seed) for index, seed in zip((1, 3), NEIGHBOUR_SEEDS)}
    return sent, neighbours


def run_lane(corner, settings, level_50, name="lane", byte_count=BYTES, vdd_rx=None):
    """The transistor lane over byte_count bytes of PRBS-7, from one operating point."""
    vdd_rx = corner.vdd if vdd_rx is None else vdd_rx
    sent_bits, neighbour_bits = lane_bits(byte_count)
    stop = START + byte_count * BYTE_PERIOD + TAIL
    body = lane_body(corner.vdd, settings, sent_bits, neighbour_bits, stop, level_50, vdd_rx)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder, _ = run_deck(corner, name, body, title="WADIQ lane")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return LaneResult(*measure(last_plot(folder / "lane.raw"), corner.vdd, vdd_rx, sent_bits, stop), cpu)


# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

def neighbour_lag(table):
    """Lag of the bench neighbours' edges behind the data lane's transmitted
    edges, within half a UI, from the driver's measured launch delay."""
    launch = (table.tx.rise_delay_s + table.tx.fall_delay_s) / 2
    return (NEIGHBOUR_LAG - launch + UI / 2) % UI - UI / 2


def width_error_percent(model_width, transistor_width):
    if not transistor_width > 0:
        raise ValueError("the transistor eye is closed, so the model can't be compared on its width")
    return 100 * abs(model_width - transistor_width) / transistor_width


def model_agreement(table, settings, result):
    """The worse of the pad eye and the amplifier-output eye, model against
    transistors, on the lane's own bits (review LR-2)."""
    sent_bits, neighbour_bits = lane_bits()
    pad, amp = model_eyes(table, sent_bits, [neighbour_bits[1], neighbour_bits[3]], neighbour_lag(table),
                          settings.ref_code)
    errors_pct = {"pad": width_error_percent(pad.width, result.pad.width),
                  "amplifier output": width_error_percent(amp.width, result.amp.width)}
    return pad, amp, errors_pct


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def trained_codes(training, table, lane=REFERENCE_LANE):
    codes = training.lanes[lane]
    if codes["failed_step"] is not None:
        raise TrainingError(f"lane {lane} failed training at {codes['failed_step']}")
    return centring.Codes(codes["ref_code"], training.clock_ref_i, training.clock_ref_q, codes["i_code"],
                          codes["q_code"], codes["edge_sel"], centring.codes_per_ui(table))


def calculated_codes(table):
    """The codes that the model's own centring gives, as a cross-check."""
    return centring.centre(table, rx.sampler_input(table, lane_responses(table)))


def main():
    corner = corner_from_environment()

    ledger = {}
    table_path = characterised_table(corner, f"lane bench at {corner.name}", corner.folder / "table.json", ledger)
    table = parameters.load(table_path)
    print(f"# characterisation: {sum(ledger.values()):.0f} CPU s in {len(ledger)} decks")

    training = train(table_path, corner.folder / "training")
    settings = trained_codes(training, table)
    print(f"# training: {training.cpu_seconds:.0f} CPU s")
    print(f"# trained codes of lane {REFERENCE_LANE}: {codes_text(settings)}")
    print(f"# calculated codes from the model: {codes_text(calculated_codes(table))}")

    result = run_lane(corner, settings, table.tx.level_50_v)
    print(f"# transistor lane: {result.cpu_seconds:.0f} CPU s, {result.count.errors} errors in "
          f"{result.count.compared} bits, latency {result.count.latency} bits")
    for name, value in result.powers.items():
        print(f"# power {name}: {value * 1e3:.3f} mW")

    pad, amp, agreement = model_agreement(table, settings, result)
    print(f"# eye width at the pad: transistors {result.pad.width:.4f} UI, model {pad.width:.4f} UI")
    print(f"# eye width at the amplifier output: transistors {result.amp.width:.4f} UI, model {amp.width:.4f} UI")
    print(f"# eye height at the amplifier output: transistors {result.amp.height * 1e3:.1f} mV, "
          f"model {amp.height * 1e3:.1f} mV")

    print(f"prbs_errors = {result.count.errors}")
    print(f"prbs_bits = {result.count.compared}")
    print(f"eye_height_mv = {result.pad.height * 1e3:.1f}")
    print(f"eye_width_ui = {result.pad.width:.4f}")
    print(f"energy_pj_per_bit = {result.per_bit * 1e12:.3f}")
    print(f"eye_width_error_pct = {max(agreement.values()):.2f}")
    print(f"delay_range_ui = {clock.line_range(table) / UI:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrainingError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
