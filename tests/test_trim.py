import os
import tempfile
import unittest

from benches import measure, trim

HEADER = "* ss_cold\n.include models.spice\n.option seed=1\n.temp 0\n.param vdd=1.62\n"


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
