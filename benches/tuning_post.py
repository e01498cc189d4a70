"""Tuning nonlinearity from the points of the tuning bench."""

import glob
import os
import re

from benches import measure

WINDOW = 0.8e-6
POINTS = 21


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    control, freq = [], []
    for path in sorted(glob.glob(os.path.join(folder, "tuning_*.data"))):
        millivolts = int(re.search(r"tuning_(\d+)\.data$", path).group(1))
        wave = measure.read_columns(path, ["time", "v(clk)", "v(xtop.outp)", "v(xtop.outn)"])
        edges = measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")
        control.append(millivolts / 1000)
        freq.append(measure.frequency(edges, WINDOW))
        last = wave["time"] >= wave["time"][-1] - WINDOW
        swing = wave["v(xtop.outp)"][last] - wave["v(xtop.outn)"][last]
        print(f"point vctrl {millivolts} mV, {freq[-1] / 1e6:.3f} MHz, "
              f"ring swing {(swing.max() - swing.min()) / 2:.3f} V a side")
    if len(control) != POINTS:
        raise measure.MeasureError(f"{len(control)} of {POINTS} points were written")
    order = sorted(range(POINTS), key=control.__getitem__)
    error = measure.tuning_nonlinearity([control[k] for k in order], [freq[k] for k in order])
    print(f"inl_pct = {error:.4f}")


if __name__ == "__main__":
    measure.run(main, "tuning")
