"""Datasheet plots from the runs of `signoff run signoff/bosrin.toml`.

Writes doc/tuning.png (frequency against vctrl at code 32, each corner) and
doc/startup.png (clk frequency after enable at tt).
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import measure  # noqa: E402

RUNS = "build/signoff/bosrin/spec"
CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def tuning(out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, vdd in CORNERS.items():
        points = []
        for path in glob.glob(os.path.join(RUNS, "tuning", corner, "tuning_*.data")):
            millivolts = int(re.search(r"tuning_(\d+)\.data$", path).group(1))
            wave = measure.read_columns(path, ["time", "v(clk)"])
            edges = measure.crossings(wave["time"], wave["v(clk)"], vdd / 2)
            points.append((millivolts / 1000, measure.frequency(edges, 0.8e-6) / 1e6))
        if not points:
            raise measure.MeasureError(f"no tuning points at {corner}")
        control, freq = np.array(sorted(points)).T
        axes.plot(control, freq, "o-", markersize=3, label=corner)
    axes.axhspan(16, 48, color="0.92", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Tuning at code 32, extracted core", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def startup(out):
    wave = measure.read_columns(os.path.join(RUNS, "osc", "tt", "osc.data"),
                                ["time", "v(clk)", "v(en)"])
    edges = measure.crossings(wave["time"], wave["v(clk)"], 0.9)
    enable = measure.crossings(wave["time"], wave["v(en)"], 0.9)[0]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot((edges[1:] - enable) * 1e6, 1e-6 / np.diff(edges), linewidth=0.8)
    axes.set_xlim(0, 4)
    axes.set_xlabel("time from en (us)")
    axes.set_ylabel("clk frequency (MHz)")
    axes.set_title("Start-up at tt, code 32, vctrl 0.30 V, extracted core", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    try:
        tuning("doc/tuning.png")
        startup("doc/startup.png")
    except (measure.MeasureError, OSError, IndexError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
