"""The ring's swing against the replica's, at a fixed code over the last 0.8 us."""

import os

import numpy as np

from benches import measure

WINDOW = 0.8e-6
OUTPUTS = ["v(xtop.xcore.out2p)", "v(xtop.xcore.out2n)"]
REPLICA = "v(xtop.xreplica.rl)"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_columns(os.path.join(folder, "replica_match.data"),
                                ["time", "v(clk)", REPLICA] + OUTPUTS)
    time = wave["time"]
    clock = measure.crossings(time, wave["v(clk)"], vdd / 2, "rise")
    freq = measure.frequency(clock, WINDOW)
    cycles = int(WINDOW * freq)

    # each output is cut at its own rising crossings, so that every cycle holds one whole low phase
    lows = []
    last = time >= time[-1] - WINDOW
    for name in OUTPUTS:
        signal = wave[name]
        middle = (signal[last].max() + signal[last].min()) / 2
        edges = measure.crossings(time, signal, middle, "rise")
        lows.append(measure.cycle_minimum(time, signal, edges, cycles))
    ring = vdd - float(np.mean(lows))
    replica = vdd - measure.cycle_average(time, wave[REPLICA], clock, cycles)

    print(f"ring_swing_mv = {1e3 * ring:.2f}")
    print(f"replica_swing_mv = {1e3 * replica:.2f}")
    print(f"difference_mv = {1e3 * (ring - replica):.2f}")
    print(f"freq_mhz = {freq / 1e6:.4f}")


if __name__ == "__main__":
    measure.run(main, "replica_match")
