"""Frequency, duty cycle, start-up, supply current, ready time and first pulse of the osc bench.

A run in which settle rises again after ready fails.
"""

import os

from benches import measure

WINDOW = 1e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_columns(os.path.join(folder, "osc.data"),
                                ["time", "v(clk)", "v(en)", "v(ready)", "v(xtop.settle)", "i(vsupply)"])
    time = wave["time"]
    edges = measure.crossings(time, wave["v(clk)"], vdd / 2, "rise")
    enable = measure.crossings(time, wave["v(en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise measure.MeasureError(f"en rises {enable.size} times")

    # a clock still drifting at the end voids every figure of the run
    startup = measure.settling_time(edges, enable[0], WINDOW)
    freq = measure.frequency(edges, WINDOW)
    print(f"freq_mhz = {freq / 1e6:.4f}")
    duty = measure.duty_cycle(time, wave["v(clk)"], vdd / 2, WINDOW)
    print(f"duty_pct = {100 * duty:.3f}")
    cycles = int(WINDOW * freq)
    current = measure.cycle_average(time, -wave["i(vsupply)"], edges, cycles)
    print(f"idd_ma = {current / 1e-3:.4f}")
    print(f"startup_us = {startup / 1e-6:.4f}")
    ready = measure.rise_delay(time, wave["v(ready)"], enable[0], vdd / 2)
    print(f"ready_us = {ready / 1e-6:.4f}")
    # settle high again after ready would short the bias filters of a running clock, which no
    # frequency figure shows
    again = measure.rises_after(time, wave["v(xtop.settle)"], enable[0] + ready, vdd / 2)
    if again.size:
        raise measure.MeasureError(f"settle rises again {(again[0] - enable[0]) / 1e-6:.3f} us after en, "
                                   f"after ready")
    first = measure.first_pulse_width(time, wave["v(clk)"], enable[0], vdd / 2)
    print(f"first_pulse_ns = {first / 1e-9:.3f}")


if __name__ == "__main__":
    measure.run(main, "osc")
