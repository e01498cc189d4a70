import contextlib
import io
import os
import tempfile
import unittest
from unittest import mock

import numpy as np

from benches import measure, startup_settled_post

VDD = 1.8


def clock(frequencies, stop=20e-6, step=0.5e-9):
    """A square clock whose frequency is frequencies(t), with en rising at 0.1 us and ready at 1.3 us."""
    time = np.arange(0, stop, step)
    phase = np.cumsum(frequencies(time)) * step
    clk = np.where(np.mod(phase, 1.0) < 0.5, VDD, 0.0)
    clk[time < 0.3e-6] = 0.0
    en = np.where(time < 0.1e-6, 0.0, VDD)
    ready = np.where(time < 1.3e-6, 0.0, VDD)
    return np.column_stack([time, clk, time, en, time, ready])


class StartupSettled(unittest.TestCase):

    def run_post(self, columns):
        with tempfile.TemporaryDirectory() as folder:
            if columns is not None:
                np.savetxt(os.path.join(folder, "startup.data"), columns,
                           header="time v(clk) time v(en) time v(ready)", comments="")
            out = io.StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": str(VDD)}), \
                    contextlib.redirect_stdout(out):
                startup_settled_post.main()
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.getvalue().splitlines()}

    def test_clock_two_percent_slow_until_two_us(self):
        # 31.36 MHz until 2.1 us, then 32 MHz: start-up ends within two cycles of 2.0 us after en
        figures = self.run_post(clock(lambda t: np.where(t < 2.1e-6, 31.36e6, 32e6)))
        self.assertAlmostEqual(figures["freq_mhz"], 32.0, places=2)
        self.assertAlmostEqual(figures["startup_us"], 2.0, delta=2 / 32e6 / 1e-6)
        self.assertAlmostEqual(figures["ready_us"], 1.2, places=2)

    def test_half_a_percent_off_counts_as_started(self):
        figures = self.run_post(clock(lambda t: np.where(t < 2.1e-6, 31.84e6, 32e6)))
        self.assertLess(figures["startup_us"], 0.3)

    def test_clock_still_creeping_fails(self):
        # 0.2% a microsecond still at the end of the run
        with self.assertRaises(measure.MeasureError):
            self.run_post(clock(lambda t: 32e6 * (1 + 2e-3 * t / 1e-6)))
        with self.assertRaises(measure.MeasureError):
            self.run_post(clock(lambda t: 32e6 * (1 - 2e-3 * t / 1e-6)))

    def test_missing_data_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_post(None)


if __name__ == "__main__":
    unittest.main()
