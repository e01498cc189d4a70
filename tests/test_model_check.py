import os
import tempfile
import unittest

from benches import measure, model_check, model_parameters


class Errors(unittest.TestCase):

    def test_error_sign_and_size(self):
        self.assertAlmostEqual(model_check.error_pct(32.32e6, 32.0e6), 1.0, places=9)
        self.assertAlmostEqual(model_check.error_pct(32.0e6, 32.32e6), -0.990099, places=5)
        with self.assertRaises(measure.MeasureError):
            model_check.error_pct(0.0, 32e6)

    def test_worse_keeps_the_sign_in_either_order(self):
        self.assertEqual(model_check.worse(0.2, -0.6), -0.6)
        self.assertEqual(model_check.worse(-0.6, 0.2), -0.6)
        self.assertEqual(model_check.worse(0.7, -0.3), 0.7)
        self.assertEqual(model_check.worse(-0.3, 0.7), 0.7)
        with self.assertRaises(measure.MeasureError):
            model_check.worse()


class Blocks(unittest.TestCase):

    def test_echoed_value_and_a_missing_one(self):
        text = "vbn = 7.96975e-01\nvbp = 0.70377\n"
        self.assertAlmostEqual(model_parameters.echoed(text, "vbn"), 0.796975)
        with self.assertRaises(measure.MeasureError):
            model_parameters.echoed(text, "vswref")
        with self.assertRaises(measure.MeasureError):
            model_parameters.echoed("vbn = ten\n", "vbn")

    def test_trim_sources_follow_the_code(self):
        lines = model_parameters.trim_sources(33).splitlines()
        self.assertEqual(lines[0], "vtrim0 trim0 0 {vdd}")
        self.assertEqual(lines[5], "vtrim5 trim5 0 {vdd}")
        self.assertTrue(all(line.endswith(" 0") for line in lines[1:5]))

    def test_schematic_core_only_when_none_is_drawn(self):
        self.assertIn("circuits/bosrin_core.spice", model_parameters.core_include(".subckt bosrin_delay a\n", "/r"))
        self.assertEqual(model_parameters.core_include(".subckt bosrin_core outp\n", "/r"), "")


if __name__ == "__main__":
    unittest.main()
