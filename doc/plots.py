"""Datasheet plots from the runs of `signoff run signoff/bosrin.toml` and `make trim-sweep`.

Writes doc/tuning.png (frequency against vctrl at code 32, each corner),
doc/startup.png (clk frequency after enable at tt, three control voltages, with ready), doc/trim_temperature.png
(error after the trim against temperature at three supplies, each process)
and doc/phase_noise.png (the model's phase noise against offset at tt, with
its ring and bias-path terms).
"""

import csv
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
SWEEP = "build/trim_sweep"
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
    """clk frequency cycle by cycle from en at tt, one curve a control voltage, ready marked."""
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for control in ("0.1", "0.3", "0.6"):
        path = os.path.join(RUNS, "osc", f"tt_vctrl_{control}", "osc.data")
        wave = measure.read_columns(path, ["time", "v(clk)", "v(en)", "v(ready)"])
        edges = measure.crossings(wave["time"], wave["v(clk)"], 0.9)
        enable = measure.crossings(wave["time"], wave["v(en)"], 0.9)[0]
        ready = measure.crossings(wave["time"], wave["v(ready)"], 0.9)[0]
        freq = 1e-6 / np.diff(edges)
        line, = axes.plot((edges[1:] - enable) * 1e6, freq, linewidth=0.8,
                          label=f"vctrl {control} V")
        axes.axvline((ready - enable) * 1e6, color=line.get_color(), linewidth=0.6,
                     linestyle="--")
    axes.set_xlim(0, 4)
    axes.set_xlabel("time from en (us); dashed: ready rises")
    axes.set_ylabel("clk frequency (MHz)")
    axes.set_title("Start-up at tt, code 32, extracted core", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def sweep_points(path):
    """(vdd, temp, error %) of each frequency row in a values.csv of the trim sweep."""
    points = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "frequency":
                continue
            found = re.search(r"temp=([-0-9.]+) vdd=([0-9.]+)", row["where"])
            if not found:
                raise measure.MeasureError(f"{path}: no temp and vdd in {row['where']!r}")
            points.append((float(found.group(2)), float(found.group(1)), float(row["value"])))
    if not points:
        raise measure.MeasureError(f"{path} holds no frequency row")
    return points


def trim_temperature(out):
    figure, panels = plt.subplots(1, 3, figsize=(8, 3.0), dpi=100, sharey=True)
    for axes, corner in zip(panels, CORNERS):
        points = sweep_points(os.path.join(SWEEP, corner, "spec", "values.csv"))
        for vdd in sorted({p[0] for p in points}):
            temp, error = np.array(sorted((p[1], p[2]) for p in points if p[0] == vdd)).T
            axes.plot(temp, error, "o-", markersize=3, label=f"{vdd:.2f} V")
        axes.axhspan(-2.5, 2.5, color="0.92", zorder=0)
        axes.set_title(f"{corner.split('_')[0]} process", fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("error from 32 MHz (%)")
    panels[0].legend(fontsize=7)
    figure.suptitle("After the trim at 27 C, 1.8 V, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def phase_noise(out):
    path = os.path.join(RUNS, "pn_model", "tt", "pn_spectrum.csv")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise measure.MeasureError(f"{path} is empty")
    offset = np.array([float(r["offset_hz"]) for r in rows])
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for key, label in (("total_dbc", "total"), ("ring_dbc", "ring (Abidi)"), ("bias_dbc", "bias path")):
        axes.semilogx(offset, [float(r[key]) for r in rows], label=label,
                      linewidth=1.2 if key == "total_dbc" else 0.8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("Phase noise at tt after the trim, estimate from .noise (model)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    try:
        tuning("doc/tuning.png")
        startup("doc/startup.png")
        trim_temperature("doc/trim_temperature.png")
        phase_noise("doc/phase_noise.png")
    except (measure.MeasureError, OSError, IndexError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
