import math
import os
import tempfile
import unittest

import numpy as np

from benches import measure, pn_model
from model import abidi

TOP = """.subckt bosrin vdd vss en vctrl trim5 trim4 trim3 trim2 trim1 trim0 clk
xbias en vswref ibv ibr settle vdd vss bosrin_bias
xreplica vswref ibr vbn vbp rtail en vdd vss bosrin_replica
.ends
"""

DELAY = """.subckt bosrin_dac tail vbn d0 d1 d2 d3 d4 d5 vss
xtail seg0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
.ends
.subckt bosrin_delay inp inn outp outn vbp vbn tail vdd vss
xpair1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=28.56 l=4 nf=68
.ends
"""


class Injection(unittest.TestCase):

    def test_source_sits_between_the_bias_block_and_its_loads(self):
        lines = pn_model.injected(TOP).splitlines()
        self.assertIn("xbias en vswrefbias ibv ibr settle vdd vss bosrin_bias", lines)
        self.assertIn("vinjectref vswrefbias vswref dc 0 ac 1", lines)
        self.assertIn("xreplica vswref ibr vbn vbp rtail en vdd vss bosrin_replica", lines)

    def test_missing_bias_block_fails(self):
        with self.assertRaises(measure.MeasureError):
            pn_model.injected(TOP.replace("xbias", "xother"))


class Parsing(unittest.TestCase):

    def test_last_printed_value_is_taken(self):
        text = "gm = 1.0e-3\nother = 5\ngm = 2.5e-3\n"
        self.assertEqual(pn_model.value(text, "gm"), 2.5e-3)

    def test_missing_or_garbled_value_fails(self):
        for text in ("other = 1\n", "gm = nan-ish\n", ""):
            with self.assertRaises(measure.MeasureError):
                pn_model.value(text, "gm")

    def test_device_line_comes_from_its_own_subcircuit(self):
        device, model = pn_model.device_line(DELAY, "bosrin_delay", "xtail")
        self.assertEqual(model, "sky130_fd_pr__nfet_01v8")
        self.assertIn("nf=68", device)
        with self.assertRaises(measure.MeasureError):
            pn_model.device_line(DELAY, "bosrin_delay", "xload")

    def test_trim_sources_follow_the_code(self):
        text = pn_model.trim_sources(37)
        self.assertIn("vd0 d0 0 {vdd}", text)
        self.assertIn("vd1 d1 0 0", text)
        self.assertIn("vd2 d2 0 {vdd}", text)
        self.assertIn("vd5 d5 0 {vdd}", text)
        self.assertIn("vd4 d4 0 0", text)


class Sensitivity(unittest.TestCase):

    def test_slope_is_a_central_difference_with_its_sign(self):
        self.assertAlmostEqual(pn_model.slope(33.1e6, 32.9e6, 5e-3), 20e6)
        self.assertAlmostEqual(pn_model.slope(32.9e6, 33.1e6, 5e-3), -20e6)
        with self.assertRaises(measure.MeasureError):
            pn_model.slope(1.0, 0.0, 0.0)

    def test_ring_frequency_of_a_known_differential_wave(self):
        time = np.arange(0, 1.2e-6, 0.1e-9)
        phase = 2 * math.pi * 32e6 * time
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.data")
            with open(path, "w") as handle:
                handle.write("time v(outp) time v(outn)\n")
                for t, p in zip(time, phase):
                    handle.write(f"{t:.6e} {1.6 + 0.1 * math.sin(p):.6e} {t:.6e} "
                                 f"{1.6 - 0.1 * math.sin(p):.6e}\n")
            self.assertAlmostEqual(pn_model.ring_frequency(path) / 32e6, 1.0, places=4)


class Noise(unittest.TestCase):

    def test_frequency_modulation_of_a_known_density(self):
        # 1 Hz/rtHz at 1 MHz is 1/(2e12), -123.0 dBc/Hz
        ratio = abidi.frequency_modulation(1.0, 1e6)
        self.assertAlmostEqual(ratio, 0.5e-12)
        self.assertAlmostEqual(abidi.frequency_modulation(2.0, 1e6) / ratio, 4.0)
        with self.assertRaises(ValueError):
            abidi.frequency_modulation(-1.0, 1e6)

    def test_channel_noise_factor_of_a_known_density(self):
        kt4 = 4 * abidi.BOLTZMANN * (27 + abidi.KELVIN)
        density = math.sqrt(kt4 * 1e-3 * 2.2)
        self.assertAlmostEqual(abidi.channel_noise_factor(density, 1e-3, 27.0), 2.2)
        self.assertAlmostEqual(abidi.channel_noise_factor(density, 2e-3, 27.0), 1.1)
        with self.assertRaises(ValueError):
            abidi.channel_noise_factor(density, 0.0, 27.0)

    def test_tail_gamma_counts_only_in_the_tail_term(self):
        one = abidi.bracket(2.0, 0.1, 0.25, 0.35)
        split = abidi.bracket(2.0, 0.1, 0.25, 0.35, gamma_tail=1.0)
        self.assertAlmostEqual(one - split, 1.0 / 0.25)


if __name__ == "__main__":
    unittest.main()
