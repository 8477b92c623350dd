"""Plot of the differential output through the trim search, from the search.txt of offset runs."""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from flerm import measure  # noqa: E402

LO_PERIOD = 10e-9


def load(folder):
    time, (out, clock, busy, supply) = measure.read_waves(Path(folder) / "search.txt", 4)
    half = float(supply[-1]) / 2
    start = measure.edges(time, busy, half, rising=True)
    if len(start) != 1:
        raise measure.MeasureError(f"{folder}: the search starts {len(start)} times")
    decisions = measure.edges(time, clock, half, rising=False)
    decisions = decisions[(decisions > start[0]) & (decisions < start[0] + 600e-9)]

    # one lo period running mean, so the trace shows what the comparator averages over
    grid = np.arange(start[0] - 100e-9, start[0] + 700e-9, 0.1e-9)
    taps = int(round(LO_PERIOD / 0.1e-9))
    level = np.convolve(np.interp(grid, time, out), np.ones(taps) / taps, mode="full")[:len(grid)]
    return (grid[taps:] - start[0]) * 1e9, level[taps:] * 1e3, (decisions - start[0]) * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER of an offset run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    figure, (whole, close) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for run in args.runs:
        label, _, folder = run.partition("=")
        time, level, decisions = load(folder)
        for axis in (whole, close):
            line, = axis.plot(time, level, label=label, linewidth=1)
            for decision in decisions:
                axis.axvline(decision, color=line.get_color(), linewidth=0.5, linestyle=":")
        close.set_ylim(level[-1] - 6, level[-1] + 6)
    whole.set_ylabel("output (mV)")
    close.set_ylabel("output, close (mV)")
    close.set_xlabel("time from HALF rising (ns); dotted: decisions")
    whole.legend(fontsize=8)
    for axis in (whole, close):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
