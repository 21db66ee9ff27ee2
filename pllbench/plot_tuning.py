"""Tuning curves of every band at tt, ss and ff, from the grids that the blocks bench saved in a signoff run."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import oscillator  # noqa: E402
from .measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
OUTPUT_RANGE_GHZ = (3.2, 4.4)


def read_grid(path):
    grid = oscillator.read_grid(path)
    return grid.controls, grid.frequencies


def main(spec, target, title):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.4), sharey=True, dpi=110)
    for axis, corner in zip(axes, CORNERS):
        controls, table = read_grid(Path(spec) / "blocks" / corner / "oscillator" / "grid.csv")
        for band, frequencies in enumerate(table):
            axis.plot(controls * 1e3, frequencies / 1e9, marker=".", markersize=3, linewidth=0.8,
                      color=plt.cm.viridis(band / 15))
        axis.axhspan(*OUTPUT_RANGE_GHZ, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl, mV (window 20/64 to 44/64 VDD)", fontsize=8)
    axes[0].set_ylabel("ring frequency, GHz")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m pllbench.plot_tuning SPEC_FOLDER PLOT.png TITLE")
    try:
        main(*sys.argv[1:4])
    except MeasureError as error:
        sys.exit(f"tuning plot: {error}")
