import math
import unittest

from model import abidi

POINT = dict(gamma=1.0, v_eff_pair=0.105, v_eff_tail=0.26, v_swing=0.35)


def ln_noise(**changes):
    values = dict(POINT, **changes)
    return math.log(abidi.phase_noise(70e-6, offset=1e6, f0=32e6, **values))


class PhaseNoise(unittest.TestCase):

    def test_twice_the_current_is_3_db_lower(self):
        low = abidi.phase_noise_dbc(70e-6, f0=32e6, offset=1e6, **POINT)
        high = abidi.phase_noise_dbc(140e-6, f0=32e6, offset=1e6, **POINT)
        self.assertAlmostEqual(low - high, 10 * math.log10(2), places=9)

    def test_twice_the_offset_is_6_db_lower(self):
        near = abidi.phase_noise_dbc(70e-6, f0=32e6, offset=1e6, **POINT)
        far = abidi.phase_noise_dbc(70e-6, f0=32e6, offset=2e6, **POINT)
        self.assertAlmostEqual(near - far, 20 * math.log10(2), places=9)

    def test_known_value(self):
        # 2 kT / (I ln2) (1/0.35 + 1/0.26 + 0.75/0.105) (32)^2 at 27 C and 70 uA
        expected = (2 * 1.380649e-23 * 300.15 / (70e-6 * math.log(2))
                    * (1 / 0.35 + 1 / 0.26 + 0.75 / 0.105) * 32 ** 2)
        self.assertAlmostEqual(abidi.phase_noise(70e-6, f0=32e6, offset=1e6, **POINT) / expected, 1.0,
                               places=12)

    def test_zero_or_negative_inputs_fail(self):
        for change in ({"v_eff_pair": 0.0}, {"v_eff_tail": -0.1}, {"v_swing": 0.0}):
            with self.assertRaises(ValueError):
                abidi.phase_noise(70e-6, f0=32e6, offset=1e6, **dict(POINT, **change))
        with self.assertRaises(ValueError):
            abidi.phase_noise(0.0, f0=32e6, offset=1e6, **POINT)


class Sensitivity(unittest.TestCase):

    def test_pair_sensitivity_is_the_derivative_of_eq_3(self):
        step = 1e-6
        # a higher threshold is a lower overdrive
        numeric = (ln_noise(v_eff_pair=POINT["v_eff_pair"] - step) - ln_noise()) / step
        self.assertAlmostEqual(abidi.pair_sensitivity(**POINT) / numeric, 1.0, places=4)

    def test_trimmed_tail_sensitivity_is_the_overdrive_term_alone(self):
        step = 1e-6
        numeric = (ln_noise(v_eff_tail=POINT["v_eff_tail"] - step) - ln_noise()) / step
        trimmed = abidi.tail_sensitivity(1.5, trimmed=True, **POINT)
        self.assertAlmostEqual(trimmed / numeric, 1.0, places=4)
        untrimmed = abidi.tail_sensitivity(1.5, trimmed=False, **POINT)
        self.assertAlmostEqual(untrimmed - trimmed, 1.5 / POINT["v_eff_tail"], places=9)

    def test_sigma_vth_scales_with_the_root_of_the_area(self):
        self.assertAlmostEqual(abidi.sigma_vth(3.356e-3, 1.0, 1.0), 3.356e-3, places=12)
        self.assertAlmostEqual(abidi.sigma_vth(3.356e-3, 2.0, 2.0), 1.678e-3, places=12)
        with self.assertRaises(ValueError):
            abidi.sigma_vth(3.356e-3, 0.0, 1.0)

    def test_ring_sigma_falls_with_the_root_of_the_stages(self):
        one = abidi.sigma_db(1, (2.0, 1e-3), (1.0, 2e-3))
        four = abidi.sigma_db(4, (2.0, 1e-3), (1.0, 2e-3))
        self.assertAlmostEqual(one / four, 2.0, places=9)

    def test_ring_sigma_known_value_and_the_pair_share(self):
        # 4 stages, tail 1.2/V at 0.25 mV, pair 5.6/V at 0.85 mV per device
        expected = 10 / math.log(10) * math.sqrt((1.2 * 0.25e-3) ** 2
                                                 + (5.6 * 0.85e-3) ** 2 / 2) / 2
        self.assertAlmostEqual(abidi.sigma_db(4, (1.2, 0.25e-3), (5.6, 0.85e-3)), expected, places=12)
        self.assertAlmostEqual(abidi.sigma_db(1, (1.0, 1e-3), (0.0, 1e-3)), 10 / math.log(10) * 1e-3,
                               places=12)
        self.assertAlmostEqual(abidi.sigma_db(1, (0.0, 1e-3), (1.0, 1e-3)),
                               10 / math.log(10) * 1e-3 / math.sqrt(2), places=12)


if __name__ == "__main__":
    unittest.main()
