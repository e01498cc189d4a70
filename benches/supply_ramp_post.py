"""Settling of the reference and of the clock after the supply ramp."""

import os

from benches import measure

RAMP_END = 20e-6
WINDOW = 1e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_columns(os.path.join(folder, "ramp.data"),
                                ["time", "v(clk)", "v(xtop.xbias.nref)"])
    time = wave["time"]
    bias = measure.level_settling_time(time, wave["v(xtop.xbias.nref)"], RAMP_END)
    edges = measure.crossings(time, wave["v(clk)"], vdd / 2, "rise")
    clock = measure.settling_time(edges, RAMP_END, WINDOW)
    print(f"bias_settle_us = {bias / 1e-6:.4f}")
    print(f"clock_settle_us = {clock / 1e-6:.4f}")


if __name__ == "__main__":
    measure.run(main, "supply_ramp")
