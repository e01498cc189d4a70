import math
import os
import tempfile
import unittest


from benches import measure, open_loop, pn_model
from model import abidi

TOP = """.subckt bosrin vdd vss en vctrl trim5 trim4 trim3 trim2 trim1 trim0 clk
xbias en vswref ibv ibr settle vdd vss bosrin_bias
xreplica vswref ibr vbn vbp rtail en vdd vss bosrin_replica
.ends
"""

DELAY = """.subckt bosrin_dac tail vbn d0 d1 d2 d3 d4 d5 vss
xtail seg0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
xseg0 seg0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
xseg1 seg1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=2
xseg2 seg2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=4
xseg3 seg3 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=4 nf=8
xseg4 seg4 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=4 nf=16
xseg5 seg5 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=32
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

    def test_slope_is_a_central_difference_with_its_sign(self):
        self.assertAlmostEqual(pn_model.slope(33.1e6, 32.9e6, 5e-3), 20e6)
        self.assertAlmostEqual(pn_model.slope(32.9e6, 33.1e6, 5e-3), -20e6)
        with self.assertRaises(measure.MeasureError):
            pn_model.slope(1.0, 0.0, 0.0)

    def test_settled_biases_must_match_the_operating_point(self):
        state = {"xtop.vbn": 0.797, "xtop.vbp": 0.7033}
        pn_model.check_settled(state, {"xtop.vbn": 0.79698, "xtop.vbp": 0.7041})
        for offset in (6e-3, -6e-3):
            with self.assertRaises(measure.MeasureError):
                pn_model.check_settled(state, {"xtop.vbn": 0.797, "xtop.vbp": 0.7033 + offset})
        with self.assertRaises(measure.MeasureError):
            pn_model.check_settled(state, {"xtop.vswref": 1.45})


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


class TrimCode(unittest.TestCase):

    def test_macro_defaults_to_code_32(self):
        text = open_loop.macro("", 0.3, "/r", "{vdd}")
        self.assertIn("rtrim5 trimhigh trim5 1k", text)
        for bit in range(5):
            self.assertIn(f"rtrim{bit} vss trim{bit} 1k", text)

    def test_macro_pins_follow_the_code(self):
        text = open_loop.macro("", 0.3, "/r", "{vdd}", code=37)
        for bit in (0, 2, 5):
            self.assertIn(f"rtrim{bit} trimhigh trim{bit} 1k", text)
        for bit in (1, 3, 4):
            self.assertIn(f"rtrim{bit} vss trim{bit} 1k", text)
        self.assertIn("rtrim0 trimhigh", open_loop.macro("", 0.3, "/r", "{vdd}", code=1))
        self.assertIn("rtrim0 vss", open_loop.macro("", 0.3, "/r", "{vdd}", code=32))

    def test_code_outside_six_bits_fails(self):
        for code in (-1, 64):
            with self.assertRaises(measure.MeasureError):
                open_loop.macro("", 0.3, "/r", "{vdd}", code=code)


class Matching(unittest.TestCase):

    PAIR = "sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64"
    TAIL = "sky130_fd_pr__nfet_01v8 w=28.56 l=4 nf=68"

    def test_geometry_of_a_device_line(self):
        self.assertEqual(pn_model.geometry(self.PAIR), (16.0, 1.0))
        self.assertEqual(pn_model.geometry(self.TAIL), (28.56, 4.0))

    def test_missing_or_garbled_size_fails(self):
        for line in ("sky130_fd_pr__nfet_01v8 w=16 nf=2", "sky130_fd_pr__nfet_01v8 w=16 l=1u",
                     "sky130_fd_pr__nfet_01v8 w=0 l=1", ""):
            with self.assertRaises(measure.MeasureError):
                pn_model.geometry(line)

    def test_tail_area_adds_the_segments_that_the_code_turns_on(self):
        self.assertAlmostEqual(pn_model.tail_area(DELAY, 0), 28.56 * 4)
        self.assertAlmostEqual(pn_model.tail_area(DELAY, 32), (28.56 + 13.44) * 4)
        self.assertAlmostEqual(pn_model.tail_area(DELAY, 33), (28.56 + 13.44 + 0.42) * 4)
        self.assertAlmostEqual(pn_model.tail_area(DELAY, 63), (28.56 + 26.46) * 4)

    def test_header_tells_a_mismatch_sample_from_a_nominal_run(self):
        nominal = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n"
        self.assertFalse(pn_model.mismatch_enabled(nominal))
        self.assertTrue(pn_model.mismatch_enabled(nominal.replace("MM_SWITCH=0", "MM_SWITCH=1")))

    def test_header_without_a_clear_switch_fails(self):
        for header in ("* tt\n.param MC_PR_SWITCH=0\n", ".param MC_MM_SWITCH=2\n",
                       ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n", ""):
            with self.assertRaises(measure.MeasureError):
                pn_model.mismatch_enabled(header)

    def test_spread_is_the_sample_deviation(self):
        self.assertAlmostEqual(pn_model.spread([1.0, 2.0, 3.0, 4.0]), math.sqrt(5.0 / 3.0))
        self.assertAlmostEqual(pn_model.spread([0.5, 0.502, 0.504, 0.506]),
                               2e-3 * math.sqrt(5.0 / 3.0))
        for values in ([1.0], [], [1.0, float("nan")]):
            with self.assertRaises(measure.MeasureError):
                pn_model.spread(values)

    def test_spread_of_a_sample_and_of_a_nominal_run(self):
        varied = {"pair": [0.755, 0.756, 0.754], "tail": [0.537, 0.5375, 0.5368]}
        same = {"pair": [0.755] * 3, "tail": [0.537] * 3}
        sigma = pn_model.threshold_spread(varied, True)
        self.assertAlmostEqual(sigma["pair"], 1e-3)
        self.assertGreater(sigma["pair"], sigma["tail"])
        self.assertIsNone(pn_model.threshold_spread(same, False))

    def test_zero_spread_in_a_sample_or_a_spread_without_mismatch_fails(self):
        half = {"pair": [0.755, 0.756, 0.754], "tail": [0.537] * 3}
        with self.assertRaises(measure.MeasureError):
            pn_model.threshold_spread({"pair": [0.755] * 3, "tail": [0.537] * 3}, True)
        with self.assertRaises(measure.MeasureError):
            pn_model.threshold_spread(half, True)
        with self.assertRaises(measure.MeasureError):
            pn_model.threshold_spread(half, False)

    def test_deck_biases_every_copy_and_prints_its_threshold(self):
        devices = {"xpair1": ("pair", self.PAIR), "xtail": ("tail", self.TAIL)}
        point = {"pair": {"vds": 0.86, "vgs": 0.85, "vbs": -0.8},
                 "tail": {"vds": 0.8, "vgs": 0.797, "vbs": 0.0}}
        deck = pn_model.mismatch_deck(".include h.spice", devices, point, 3).splitlines()
        self.assertIn("vpairbulk pairbulk 0 -0.800000", deck)
        self.assertIn("vtailgate tailgate 0 0.797000", deck)
        self.assertIn("xpair1c2 pairdrain pairgate 0 pairbulk " + self.PAIR, deck)
        self.assertIn("xtailc0 taildrain tailgate 0 tailbulk " + self.TAIL, deck)
        self.assertNotIn("xtailc3", " ".join(deck))
        self.assertIn("print @m.xtailc2.msky130_fd_pr__nfet_01v8[vth]", deck)
        self.assertEqual(sum(line.startswith("print") for line in deck), 6)

    def test_thresholds_are_gathered_by_group(self):
        devices = {"xpair1": ("pair", self.PAIR), "xpair2": ("pair", self.PAIR),
                   "xtail": ("tail", self.TAIL)}
        text = "".join(f"@m.{name}c{copy}.msky130_fd_pr__nfet_01v8[vth] = {0.5 + copy / 10}\n"
                       for name in devices for copy in range(2))
        found = pn_model.thresholds(text, devices, 2)
        self.assertEqual(found, {"pair": [0.5, 0.6, 0.5, 0.6], "tail": [0.5, 0.6]})
        with self.assertRaises(measure.MeasureError):
            pn_model.thresholds(text, devices, 3)


class Spectrum(unittest.TestCase):

    def test_ring_falls_20_db_a_decade_and_bias_is_fm(self):
        ring = 10 ** (-11.3)
        rows = pn_model.spectrum([1e5, 1e6, 1e7], [1e-3, 1.0, 1e-3], ring, 1e6)
        self.assertAlmostEqual(rows[1][1], -113.0, places=9)
        self.assertAlmostEqual(rows[0][1], -93.0, places=9)
        self.assertAlmostEqual(rows[2][1], -133.0, places=9)
        # 1 Hz/rtHz at 1 MHz
        self.assertAlmostEqual(rows[1][2], -10 * math.log10(2e12), places=9)

    def test_total_is_the_sum_of_powers(self):
        rows = pn_model.spectrum([1e6], [1.0], 0.5e-12, 1e6)
        self.assertAlmostEqual(rows[0][3] - rows[0][2], 10 * math.log10(2), places=9)
        rows = pn_model.spectrum([1e6], [2.0], 0.5e-12, 1e6)
        self.assertAlmostEqual(rows[0][3] - rows[0][1], 10 * math.log10(5), places=9)

    def test_garbled_sweep_fails(self):
        with self.assertRaises(measure.MeasureError):
            pn_model.spectrum([1e4, 1e5], [1.0], 1e-11, 1e6)
        with self.assertRaises(measure.MeasureError):
            pn_model.spectrum([1e5, 1e4], [1.0, 1.0], 1e-11, 1e6)
        with self.assertRaises(measure.MeasureError):
            pn_model.spectrum([], [], 1e-11, 1e6)
        with self.assertRaises(ValueError):
            pn_model.spectrum([1e6], [-1.0], 1e-11, 1e6)

    def test_sweep_point_at_the_offset(self):
        offsets = [1e4, 999999.9999, 1e7]
        self.assertEqual(pn_model.at_offset(offsets, [3.0, 2.0, 1.0], 1e6), 2.0)
        with self.assertRaises(measure.MeasureError):
            pn_model.at_offset([1e4, 1.1e6], [3.0, 2.0], 1e6)

    def test_csv_has_the_four_columns(self):
        rows = pn_model.spectrum([1e4, 1e6], [10.0, 1.0], 1e-11, 1e6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pn_spectrum.csv")
            pn_model.write_spectrum(path, rows)
            with open(path) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(lines[0], "offset_hz,ring_dbc,bias_dbc,total_dbc")
        self.assertEqual(lines[2].split(",")[:2], ["1e+06", "-110.00"])
        self.assertEqual(len(lines), 3)


if __name__ == "__main__":
    unittest.main()
