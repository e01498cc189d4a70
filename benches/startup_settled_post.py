"""Start-up against the frequency that the macro settles to, from the startup_settled bench.

Start-up is the time from en to the cycle after which every cycle stays within
1% of the mean frequency of the last 2 us. A run whose clock still moves by
more than 0.1% between the halves of those 2 us is too short, and fails.
"""

import os

from benches import measure

WINDOW = 2e-6
CREEP_MAX = 1e-3


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_columns(os.path.join(folder, "startup.data"), ["time", "v(clk)", "v(en)", "v(ready)"])
    time = wave["time"]
    edges = measure.crossings(time, wave["v(clk)"], vdd / 2, "rise")
    enable = measure.crossings(time, wave["v(en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise measure.MeasureError(f"en rises {enable.size} times")
    creep = measure.frequency_creep(edges, WINDOW)
    if abs(creep) > CREEP_MAX:
        raise measure.MeasureError(f"the clock still moves {100 * creep:+.3f}% between the halves of its "
                                   f"last {WINDOW / 1e-6:g} us")
    startup = measure.settling_time(edges, enable[0], WINDOW)
    print(f"freq_mhz = {measure.frequency(edges, WINDOW) / 1e6:.4f}")
    print(f"creep_pct = {100 * creep:.4f}")
    print(f"startup_us = {startup / 1e-6:.4f}")
    ready = measure.rise_delay(time, wave["v(ready)"], enable[0], vdd / 2)
    print(f"ready_us = {ready / 1e-6:.4f}")


if __name__ == "__main__":
    measure.run(main, "startup_settled")
