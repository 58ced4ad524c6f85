# =============================================================================
# lane.py  transistor lane testbench at one corner
# =============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from wadiq import codes, energy, errors, eye
from wadiq.prbs import prbs7, to_bytes
from wadiq.pwl import bit_points, pwl_source
from wadiq.raw import last_plot
from wadiq.spice import SimulationError, corner_from_environment, run_deck

# -----------------------------------------------------------------------------
# Timing of the port
# -----------------------------------------------------------------------------

UI = 390.625e-12
PERIOD = 4 * UI
BYTE_PERIOD = 8 * UI
BIT_RATE = 1 / UI
EDGE = 40e-12
SOURCE_OHMS = 50
BYTE_LAUNCH = 200e-12
NEIGHBOUR_LAG = 80e-12
START = 1e-9

SEGMENTS = 4
SEGMENT_BYTES = 24
TAIL = 4e-9
WARM_UP = 12e-9
MIN_COMPARED = 100
MAX_LATENCY = 64

DATA_SEED = 0x7F
NEIGHBOUR_SEEDS = (0x15, 0x4B)

HIGHER_LEVELS = ["spice/lane_tx.sp", "spice/lane_rx.sp", "spice/clock_rx.sp",
                 "spice/delay_pair.sp", "benches/channel.sp"]


# -----------------------------------------------------------------------------
# Bench sources
# -----------------------------------------------------------------------------

def phase_sources(vdd):
    """Eight 640 MHz phases at 45 degree steps and clk320, each through 50 ohm."""
    lines = []
    for phase in range(8):
        delay = START + phase * PERIOD / 8
        width = PERIOD / 2 - EDGE
        lines.append(f"vphase{phase} phase{phase}_source 0 pulse(0 {vdd} {delay:.6e} {EDGE:.3e} "
                     f"{EDGE:.3e} {width:.6e} {PERIOD:.6e})")
        lines.append(f"rphase{phase} phase{phase}_source phase{phase} {SOURCE_OHMS}")
    width = BYTE_PERIOD / 2 - EDGE
    lines.append(f"vclk320 clk320_source 0 pulse(0 {vdd} {START:.6e} {EDGE:.3e} {EDGE:.3e} "
                 f"{width:.6e} {BYTE_PERIOD:.6e})")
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


def neighbour_sources(bits_by_neighbour, high):
    """PRBS neighbours with the lane's edges and impedance, open-circuit 2 x high."""
    lines = []
    for index, bits in bits_by_neighbour.items():
        times, values = bit_points(bits, UI, EDGE, 0.0, 2 * high, start=START + NEIGHBOUR_LAG)
        lines.append(pwl_source(f"vneighbour{index}", f"neighbour{index}_source", "0", times, values))
        lines.append(f"rneighbour{index} neighbour{index}_source neighbour{index}_tx {SOURCE_OHMS}")
        lines.append(f"xneighbour_tx_esd{index} neighbour{index}_tx vdd_tx_clock 0 pad_esd")
        lines.append(f"xneighbour_rx_esd{index} neighbour{index}_rx vdd_rx_clock 0 pad_esd")
        lines.append(f"xneighbour_term{index} neighbour{index}_rx 0 rx_term")
    return lines


def code_sources(prefix, code, width, vdd):
    """Static code bits, each through 1 kohm."""
    lines = []
    for bit in range(width):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"v{prefix}{bit} {prefix}{bit}_source 0 {level}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
    return lines


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


# -----------------------------------------------------------------------------
# Lane deck
# -----------------------------------------------------------------------------

def lane_body(vdd, settings, sent_bits, neighbour_bits, stop):
    lines = [f".include {path}" for path in HIGHER_LEVELS]
    lines += ["",
              "* supplies",
              f"vtx_data  vdd_tx_data  0 {vdd}",
              f"vtx_clock vdd_tx_clock 0 {vdd}",
              f"vrx_data  vdd_rx_data  0 {vdd}",
              f"vrx_clock vdd_rx_clock 0 {vdd}",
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
    lines += neighbour_sources(neighbour_bits, settings.high)

    lines += ["", "* channels, clock lanes with quiet neighbours held by 50 ohm",
              "xchannel_data neighbour1_tx data_tx neighbour3_tx neighbour1_rx data_rx neighbour3_rx channel3"]
    for lane in ("i", "q"):
        lines += [f"xchannel_{lane} quiet_{lane}1_tx clock_{lane}_tx quiet_{lane}3_tx "
                  f"quiet_{lane}1_rx clock_{lane}_rx quiet_{lane}3_rx channel3"]
        for side in ("1_tx", "3_tx", "1_rx", "3_rx"):
            lines.append(f"xquiet_{lane}{side} quiet_{lane}{side} 0 rx_term")

    lines += ["", "* receive clock lanes and data lane"]
    lines += code_sources("clock_ref_i", settings.clock_ref_i, 6, vdd)
    lines += code_sources("clock_ref_q", settings.clock_ref_q, 6, vdd)
    lines += code_sources("ref", settings.ref, 6, vdd)
    lines += code_sources("code_i", settings.code_i, 9, vdd)
    lines += code_sources("code_q", settings.code_q, 9, vdd)
    lines += code_sources("edge_sel", settings.edge_sel, 1, vdd)
    lines += [f"xclock_rx clock_i_rx clock_q_rx {bus('clock_ref_i', 6)} {bus('clock_ref_q', 6)} "
              "ck_i ck_q rxclk320 vdd_rx_clock 0 clock_rx",
              f"xlane_rx data_rx ck_i ck_q rxclk320 edge_sel0 {bus('ref', 6)} {bus('code_i', 9)} "
              f"{bus('code_q', 9)} {bus('byte', 8)} vdd_rx_data 0 lane_rx"]

    saved = ["v(data_rx)", "v(rxclk320)", "v(ck_i)", "v(xlane_rx.ph0)"]
    saved += [f"v(byte{bit})" for bit in range(8)]
    saved += ["i(vtx_data)", "i(vtx_clock)", "i(vrx_data)", "i(vrx_clock)"]
    lines += ["", ".save " + " ".join(saved),
              ".option klu",
              f".tran 10p {stop:.6e}",
              ".control",
              "set filetype=binary",
              "run",
              "write lane.raw",
              ".endc"]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def measure(plot, vdd, sent_bits, stop):
    time = plot["time"]
    window = (time >= WARM_UP) & (time <= stop)

    sampled = errors.sample_bus(time, [plot[f"v(byte{bit})"] for bit in range(8)],
                                plot["v(rxclk320)"], vdd / 2, BYTE_PERIOD / 2, WARM_UP, vdd)
    received = errors.bytes_to_bits(sampled)
    skipped = int((WARM_UP - START) / UI)
    count = errors.count_errors(sent_bits[skipped:], received, MAX_LATENCY, MIN_COMPARED)

    first_edge = START + (skipped + 1) * UI
    opening = eye.eye_opening(time[window], plot["v(data_rx)"][window], UI, sent_bits[skipped + 1:],
                              first_edge, MAX_LATENCY, 1e-12)

    whole = (time >= WARM_UP) & (time <= WARM_UP + np.floor((stop - TAIL - WARM_UP) / BYTE_PERIOD) * BYTE_PERIOD)
    powers = {name: energy.average_power(time[whole], plot[f"i(v{name})"][whole], vdd)
              for name in ("tx_data", "tx_clock", "rx_data", "rx_clock")}
    per_bit = energy.energy_per_bit([powers["tx_data"], powers["rx_data"]],
                                    [powers["tx_clock"], powers["rx_clock"]], BIT_RATE)
    return count, opening, powers, per_bit


def run_segment(corner, settings, segment):
    """One lane run over its own stretch of the PRBS, from a fresh operating point."""
    begin = segment * SEGMENT_BYTES * 8
    sent_bits = prbs7(begin + 8 * SEGMENT_BYTES, seed=DATA_SEED)[begin:]
    neighbour_bits = {index: prbs7(begin + 8 * SEGMENT_BYTES + 64, seed=seed)[begin:]
                      for index, seed in zip((1, 3), NEIGHBOUR_SEEDS)}
    stop = START + SEGMENT_BYTES * BYTE_PERIOD + TAIL
    body = lane_body(corner.vdd, settings, sent_bits, neighbour_bits, stop)
    folder, _ = run_deck(corner, f"lane{segment}", body, title=f"WADIQ lane, segment {segment}")
    return measure(last_plot(folder / "lane.raw"), corner.vdd, sent_bits, stop)


def main():
    corner = corner_from_environment()

    settings = codes.derive(corner)
    for name, value in settings.report().items():
        print(f"# {name}: {value}")

    # The segments run side by side, each as one single-threaded ngspice.
    with ThreadPoolExecutor(max_workers=SEGMENTS) as pool:
        results = list(pool.map(lambda segment: run_segment(corner, settings, segment), range(SEGMENTS)))

    for segment, (count, opening, powers, per_bit) in enumerate(results):
        print(f"# segment {segment}: {count.errors} errors in {count.compared} bits, latency "
              f"{count.latency} bits, eye {opening.height * 1e3:.1f} mV by {opening.width:.4f} UI, "
              f"{per_bit * 1e12:.3f} pJ/b")
    powers = {name: np.mean([result[2][name] for result in results]) for name in results[0][2]}
    for name, value in powers.items():
        print(f"# power {name}: {value * 1e3:.3f} mW")

    print(f"prbs_errors = {sum(result[0].errors for result in results)}")
    print(f"prbs_bits = {sum(result[0].compared for result in results)}")
    print(f"eye_height_mv = {min(result[1].height for result in results) * 1e3:.1f}")
    print(f"eye_width_ui = {min(result[1].width for result in results):.4f}")
    print(f"energy_pj_per_bit = {np.mean([result[3] for result in results]) * 1e12:.3f}")
    print(f"delay_range_ui = {settings.delay_range / UI:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
