import os
import tempfile
import unittest

from benches import measure, trim

HEADER = "* ss_cold\n.include models.spice\n.option seed=1\n.temp 0\n.param vdd=1.62\n"


def law(code, k=1e5, power=0.87):
    return k * (trim.UNITS + code) ** power


class Law(unittest.TestCase):

    def test_exponent_of_a_known_law_in_either_order(self):
        self.assertAlmostEqual(trim.exponent(32, law(32), 16, law(16)), 0.87, places=9)
        self.assertAlmostEqual(trim.exponent(16, law(16), 32, law(32)), 0.87, places=9)

    def test_falling_or_missing_points_fail(self):
        with self.assertRaises(measure.MeasureError):
            trim.exponent(32, law(16), 16, law(32))
        with self.assertRaises(measure.MeasureError):
            trim.exponent(32, law(32), 32, law(32))
        with self.assertRaises(measure.MeasureError):
            trim.exponent(32, 0.0, 16, law(16))

    def test_nearest_code_of_a_fast_and_a_slow_process(self):
        # 40.5 MHz at code 32 with a = 0.87 needs 100 (32/40.5)^(1/0.87) - 68 = 8.3 units
        fast = trim.nearest_code(32, 40.5e6, 0.87)
        self.assertEqual(fast, 8)
        # 50.53 units rounds to 50, but 51 lies nearer in frequency (+0.34% against -0.39%)
        slow = trim.nearest_code(32, 27.6e6, 0.87)
        self.assertEqual(slow, 51)
        # a law linear in the current stops three codes higher
        self.assertEqual(trim.nearest_code(32, 40.5e6, 1.0), 11)

    def test_code_is_the_nearer_of_the_two_neighbours(self):
        for freq in (30.1e6, 31.3e6, 33.7e6, 35.2e6):
            code = trim.nearest_code(32, freq, 0.87)
            error = abs(trim.predicted(code, 32, freq, 0.87) / trim.TARGET - 1)
            for other in (code - 1, code + 1):
                self.assertLessEqual(error, abs(trim.predicted(other, 32, freq, 0.87) / trim.TARGET - 1))

    def test_code_stays_inside_the_dac(self):
        self.assertEqual(trim.nearest_code(32, 60e6, 0.87), 0)
        self.assertEqual(trim.nearest_code(32, 15e6, 0.87), 63)


class Decks(unittest.TestCase):

    def test_reference_header_moves_supply_and_temperature_only(self):
        text = trim.reference_header(HEADER)
        self.assertIn(".temp 27\n", text)
        self.assertIn(".param vdd=1.8\n", text)
        self.assertIn(".option seed=1\n", text)
        self.assertNotIn("1.62", text)

    def test_header_without_one_temperature_fails(self):
        with self.assertRaises(measure.MeasureError):
            trim.reference_header(HEADER.replace(".temp 0\n", ""))
        with self.assertRaises(measure.MeasureError):
            trim.reference_header(HEADER + ".temp 70\n")

    def test_deck_sets_the_code_and_includes_each_cell_once(self):
        root = os.getcwd()
        with tempfile.TemporaryDirectory() as folder:
            plain = os.path.join(folder, "plain.spice")
            drawn = os.path.join(folder, "drawn.spice")
            with open(plain, "w") as handle:
                handle.write(".subckt bosrin_delay a b\n.ends\n")
            with open(drawn, "w") as handle:
                handle.write(".subckt bosrin_core outp outn\n.ends\n")
            text = trim.deck(HEADER, plain, 14, 0.3, root)
            self.assertIn(".param vctrl=0.3 code=14", text)
            self.assertIn(f".include {root}/circuits/bosrin_core.spice", text)
            self.assertNotIn("bosrin_delay.spice", text)
            self.assertIn(f".include {root}/circuits/bosrin_dac.spice", text)
            text = trim.deck(HEADER, drawn, 14, 0.3, root)
            self.assertNotIn("bosrin_core.spice", text)
            self.assertIn(f".include {root}/circuits/bosrin.spice", text)


if __name__ == "__main__":
    unittest.main()
