import math
import unittest

from model import frequency

SEGMENTS = (0.7e-6, 1.4e-6, 2.8e-6, 5.6e-6, 11.2e-6, 22.4e-6)


def parameters(**changes):
    values = dict(swing=0.35, tail=47.6e-6, segments=SEGMENTS, reference_code=32, reference_vctrl=0.3,
                  reference_frequency=32e6, exponent=0.87, curvature=-0.08,
                  transfer=((0.1, 23.0e-6), (0.3, 70.0e-6), (0.6, 140.0e-6)),
                  tuning_exponent=0.81, tuning_curvature=-0.002)
    values.update(changes)
    return frequency.Parameters(**values)


class Equations(unittest.TestCase):

    def test_tail_current_sums_the_switched_segments(self):
        p = parameters()
        self.assertAlmostEqual(frequency.tail_current(p, 0), 47.6e-6, places=15)
        self.assertAlmostEqual(frequency.tail_current(p, 32), 70.0e-6, places=15)
        # bit 0 and bit 5 swapped would give 48.3 + 0.7 against 47.6 + 0.7 + 22.4
        self.assertAlmostEqual(frequency.tail_current(p, 33), 70.7e-6, places=15)
        self.assertAlmostEqual(frequency.tail_current(p, 1), 48.3e-6, places=15)

    def test_node_capacitance_from_the_ring_equation(self):
        # 70 uA / (8 ln2 0.35 V 32 MHz) = 1.1271 pF
        self.assertAlmostEqual(frequency.node_capacitance(parameters()) / 1e-12, 1.12714, places=4)

    def test_reference_code_returns_the_measured_frequency(self):
        self.assertAlmostEqual(frequency.frequency(parameters(), 32), 32e6, places=3)

    def test_linear_ring_with_no_correction(self):
        p = parameters(exponent=1.0, curvature=0.0)
        self.assertAlmostEqual(frequency.frequency(p, 0) / 32e6, 47.6 / 70.0, places=12)
        self.assertAlmostEqual(frequency.frequency(p, 63) / 32e6, 91.7 / 70.0, places=12)

    def test_exponent_and_curvature_move_the_frequency_the_right_way(self):
        x = math.log(91.7 / 70.0)
        p = parameters(exponent=0.87, curvature=-0.08)
        self.assertAlmostEqual(frequency.frequency(p, 63) / 32e6, math.exp(0.87 * x - 0.08 * x * x), places=12)
        self.assertLess(frequency.frequency(p, 63), frequency.frequency(parameters(exponent=1.0), 63))
        self.assertGreater(frequency.frequency(p, 0), frequency.frequency(parameters(exponent=1.0), 0))

    def test_transfer_is_linear_between_its_points(self):
        p = parameters()
        self.assertAlmostEqual(frequency.transfer(p, 0.3), 70.0e-6, places=15)
        self.assertAlmostEqual(frequency.transfer(p, 0.45), 105.0e-6, places=15)
        self.assertAlmostEqual(frequency.transfer(p, 0.2), 46.5e-6, places=15)
        with self.assertRaises(ValueError):
            frequency.transfer(p, 0.65)

    def test_vctrl_follows_its_own_exponent(self):
        p = parameters(tuning_curvature=0.0)
        # 140/70 = 2 in tail current along vctrl gives 2^0.81, whatever the code's exponent
        self.assertAlmostEqual(frequency.frequency(p, 32, 0.6) / 32e6, 2 ** 0.81, places=12)
        self.assertAlmostEqual(frequency.frequency(p, 32, 0.1) / 32e6, (23 / 70) ** 0.81, places=12)
        self.assertAlmostEqual(frequency.frequency(p, 32, 0.3), 32e6, places=3)
        both = frequency.frequency(p, 0, 0.6) / 32e6
        self.assertAlmostEqual(both, frequency.frequency(p, 0) / 32e6 * 2 ** 0.81, places=12)

    def test_table_rises_with_the_code(self):
        table = frequency.table(parameters())
        self.assertEqual(len(table), 64)
        self.assertTrue(all(b > a for a, b in zip(table, table[1:])))

    def test_slope_recovers_a_known_law_from_either_side(self):
        def law(current):
            x = math.log(current / 70e-6)
            return 32e6 * math.exp(0.85 * x - 0.09 * x * x)
        points = [(c, law(c)) for c in (70e-6, 48e-6, 93e-6)]
        a, c = frequency.slope(points[0], points[1], points[2])
        self.assertAlmostEqual(a, 0.85, places=10)
        self.assertAlmostEqual(c, -0.09, places=10)
        with self.assertRaises(ValueError):
            frequency.slope(points[0], points[2], points[1])

    def test_missing_or_garbled_parameters_fail(self):
        for change in (dict(swing=0.0), dict(tail=-1e-6), dict(reference_frequency=float("nan")),
                       dict(exponent="0.87"), dict(curvature=None), dict(segments=SEGMENTS[:5]),
                       dict(segments=SEGMENTS[:5] + (0.0,)), dict(reference_code=64),
                       dict(transfer=((0.3, 70e-6),)), dict(transfer=((0.3, 70e-6), (0.1, 23e-6))),
                       dict(reference_vctrl=0.7), dict(tuning_exponent=True)):
            with self.assertRaises(ValueError):
                parameters(**change)
        with self.assertRaises(TypeError):
            frequency.Parameters(swing=0.35, tail=47.6e-6)
        with self.assertRaises(ValueError):
            frequency.frequency(parameters(), 64)
        with self.assertRaises(ValueError):
            frequency.slope((70e-6, 32e6), (0.0, 20e6), (90e-6, 40e6))


if __name__ == "__main__":
    unittest.main()
