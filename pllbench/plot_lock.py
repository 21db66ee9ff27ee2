"""Lock transient of a closed-loop run: control voltage and frequency error against time."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def frequency_track(edges, window):
    """Frequency over the window before each edge, at every 64th edge."""
    picks = np.arange(0, edges.size, 64)
    first = np.searchsorted(edges, edges[picks] - window)
    keep = edges[picks] - edges[0] >= window
    picks, first = picks[keep], first[keep]
    return edges[picks], (picks - first) / (edges[picks] - edges[first])


def main(source, target):
    run = np.load(source)
    time, edges, target_hz = run["time"], run["edges"], float(run["target"])
    instants, frequency = frequency_track(edges, 32 / 312.5e6)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=110)
    upper.plot(time * 1e9, run["vctrl"] * 1e3, label="vctrl", linewidth=0.7)
    upper.plot(time * 1e9, run["vc1"] * 1e3, label="vc1", linewidth=0.9)
    upper.axvline(float(run["closing"]) * 1e9, color="grey", linewidth=0.6, linestyle=":")
    upper.set_ylabel("mV")
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(instants * 1e9, (frequency / target_hz - 1) * 1e6, linewidth=0.9)
    lower.axhline(100, color="grey", linewidth=0.6, linestyle=":")
    lower.axhline(-100, color="grey", linewidth=0.6, linestyle=":")
    lower.set_ylim(-3000, 3000)
    lower.set_ylabel("error, ppm (100 ns mean)")
    lower.set_xlabel("time, ns")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
