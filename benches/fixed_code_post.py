"""Frequency of the fixed_code bench over its last 0.8 us."""

import os

from benches import measure

WINDOW = 0.8e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_columns(os.path.join(folder, "fixed_code.data"), ["time", "v(clk)"])
    edges = measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")
    print(f"freq_mhz = {measure.frequency(edges, WINDOW) / 1e6:.4f}")


if __name__ == "__main__":
    measure.run(main, "fixed_code")
