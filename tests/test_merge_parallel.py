import unittest

from layout import merge_parallel

HEAD = ".subckt core a b vdd vss\n"
NFET = "sky130_fd_pr__nfet_01v8"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return {key: float(value) for key, value in (w.split("=") for w in words if "=" in w)}


class MergeTest(unittest.TestCase):
    def test_fingers_in_both_orientations_sum_by_net(self):
        text = (HEAD
                + f"X0 a b vss vss {NFET} ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=4\n"
                + f"X1 vss b a vss {NFET} ad=0.5 pd=5 as=0.7 ps=7 w=0.42 l=4\n"
                + ".ends core\n")
        merged = devices(merge_parallel.merge(text))
        self.assertEqual(len(merged), 1)
        self.assertEqual(merged[0][1:5], ["a", "b", "vss", "vss"])
        p = params(merged[0])
        self.assertAlmostEqual(p["w"], 0.84)
        self.assertEqual(p["nf"], 2)
        self.assertAlmostEqual(p["ad"], 0.1 + 0.7)
        self.assertAlmostEqual(p["as"], 0.3 + 0.5)
        self.assertAlmostEqual(p["pd"], 1 + 7)
        self.assertAlmostEqual(p["ps"], 3 + 5)

    def test_other_length_gate_or_finger_width_stays_apart(self):
        text = (HEAD
                + f"X0 a b vss vss {NFET} w=0.42 l=4\n"
                + f"X1 a b vss vss {NFET} w=0.42 l=8\n"
                + f"X2 a vdd vss vss {NFET} w=0.42 l=4\n"
                + f"X3 a b vss vss {NFET} w=0.84 l=4\n"
                + ".ends core\n")
        self.assertEqual(len(devices(merge_parallel.merge(text))), 4)

    def test_shorted_dummy_goes_and_gate_capacitor_stays(self):
        text = (HEAD
                + f"X0 vss vss vss vss {NFET} w=0.42 l=4 as=167.4808 ps=1.54248k\n"
                + f"X1 vss a vss vss {NFET} w=11.4 l=8\n"
                + "X2 a b sky130_fd_pr__cap_mim_m3_1 l=5.8 w=5.8\n"
                + "Cw0 a b 7.97713e-14\n"
                + ".ends core\n")
        out = merge_parallel.merge(text)
        names = [words[0] for words in devices(out)]
        self.assertEqual(sorted(names), ["X1", "X2"])
        self.assertIn("Cw0 a b 7.97713e-14", out)

    def test_suffixes_are_read(self):
        self.assertAlmostEqual(merge_parallel.spice_number("1.54248k"), 1542.48)
        self.assertAlmostEqual(merge_parallel.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(merge_parallel.spice_number("0.3u"), 3e-7)
        with self.assertRaises(ValueError):
            merge_parallel.spice_number("1.5x")

    def test_garbled_or_missing_input_fails(self):
        for body in (f"X0 a b vss vss {NFET} w=0.42 l=four\n",
                     f"X0 a b vss vss {NFET} l=4\n",
                     f"X0 a b vss {NFET} w=0.42 l=4\n"):
            with self.assertRaises(merge_parallel.MergeError):
                merge_parallel.merge(HEAD + body + ".ends core\n")
        with self.assertRaises(merge_parallel.MergeError):
            merge_parallel.merge(HEAD + f"X0 a b vss vss {NFET} w=0.42 l=4\n")


if __name__ == "__main__":
    unittest.main()
