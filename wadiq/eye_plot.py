# =============================================================================
# eye_plot.py  eye diagram of a lane run at the receiver pad
# =============================================================================

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wadiq.lane import START, UI, WARM_UP  # noqa: E402
from wadiq.raw import last_plot  # noqa: E402


def traces(time, volts, centre):
    """Two-UI slices of the waveform, centred on the sampling phase."""
    step = 1e-12
    grid = np.arange(WARM_UP, time[-1] - 2 * UI, step)
    uniform = np.interp(grid, time, volts)
    first = START + np.ceil((WARM_UP - START) / UI) * UI + (centre - 1.0) * UI
    width = int(round(2 * UI / step))
    slices = []
    begin = first
    while begin + 2 * UI < grid[-1]:
        index = int(round((begin - grid[0]) / step))
        if 0 <= index and index + width <= uniform.size:
            slices.append(uniform[index:index + width])
        begin += UI
    return np.arange(width) * step / UI, np.array(slices)


def main():
    parser = argparse.ArgumentParser(description="eye diagram of a lane run")
    parser.add_argument("raw", type=Path, help="lane.raw of one lane segment")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--phase", type=float, default=0.5, help="sampling phase in UI from a bit boundary")
    arguments = parser.parse_args()

    plot = last_plot(arguments.raw)
    phases, slices = traces(plot["time"], plot["v(data_rx)"], arguments.phase)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for trace in slices:
        axes.plot(phases, trace * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.set_xlabel("time (UI of 390.6 ps)")
    axes.set_ylabel("receiver pad (mV)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
