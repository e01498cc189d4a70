"""Tuning nonlinearity from the points of the tuning bench."""

import glob
import os
import re

from benches import measure

WINDOW = 0.8e-6
POINTS = 21
# vbp moves a point by about 0.3% a millivolt, so a point whose biases still move
# in its window is refused rather than measured
BIAS_DRIFT = 0.5e-3


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    control, freq = [], []
    for path in sorted(glob.glob(os.path.join(folder, "tuning_*.data"))):
        millivolts = int(re.search(r"tuning_(\d+)\.data$", path).group(1))
        wave = measure.read_columns(path, ["time", "v(clk)", "v(xtop.outp)", "v(xtop.outn)",
                                           "v(xtop.vbp)", "v(xtop.vbn)"])
        for bias in ("v(xtop.vbp)", "v(xtop.vbn)"):
            moved = abs(measure.drift(wave["time"], wave[bias], WINDOW))
            if moved > BIAS_DRIFT:
                raise measure.MeasureError(f"{bias} moves {moved * 1e3:.3f} mV in the last "
                                           f"{WINDOW * 1e6:g} us at vctrl {millivolts} mV")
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
