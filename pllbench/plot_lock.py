"""Lock transient of a closed-loop run: control voltage and frequency error against time."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402


def frequency_track(edges, window):
    """Frequency fitted over the window before every 64th edge."""
    track = measure.window_frequencies(edges, window)
    picks = np.arange(0, edges.size, 64)
    picks = picks[np.isfinite(track[picks])]
    return edges[picks], track[picks]


def main(source, target, title):
    run = np.load(source)
    time, edges, target_hz = run["time"], run["edges"], float(run["target"])
    instants, frequency = frequency_track(edges, 32 / 312.5e6)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=110)
    upper.plot(time * 1e9, run["vctrl"] * 1e3, label="vctrl", linewidth=0.7)
    upper.plot(time * 1e9, run["vc1"] * 1e3, label="vc1", linewidth=0.9)
    upper.axvline(float(run["closing"]) * 1e9, color="grey", linewidth=0.6, linestyle=":")
    # The preset from 0 V runs off the top panel, which is scaled to the loop around its lock voltage
    after = time >= float(run["closing"])
    low, high = np.min(run["vctrl"][after]), np.max(run["vctrl"][after])
    upper.set_ylim((low - 0.005) * 1e3, (high + 0.005) * 1e3)
    upper.set_ylabel("mV")
    upper.set_title(title, fontsize=9)
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(instants * 1e9, (frequency / target_hz - 1) * 1e6, linewidth=0.9)
    lower.axhline(100, color="grey", linewidth=0.6, linestyle=":")
    lower.axhline(-100, color="grey", linewidth=0.6, linestyle=":")
    lower.set_ylim(-1500, 1500)
    lower.set_ylabel("error, ppm (100 ns fit)")
    lower.set_xlabel("time, ns")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m pllbench.plot_lock RUN.npz PLOT.png TITLE")
    main(*sys.argv[1:4])
