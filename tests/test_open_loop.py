import os
import tempfile
import unittest

import numpy as np

from benches import measure, open_loop

CASES = os.path.join(os.path.dirname(__file__), "cases")

NETLIST = """.subckt bosrin_other a b
xfollow a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt bosrin_replica vswref ibr vbn vbp tail en settle vdd vss
xloadtop loadmid vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5
xloadbottom rl vbpr loadmid vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5
xother rl mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
.ends
.subckt bosrin_v2i vctrl ibv en settle vbn vdd vss
xfollow dp ota vr vss sky130_fd_pr__nfet_05v0_nvt w=96 l=1
xres vr vss vss sky130_fd_pr__res_high_po w=0.35 l=15.2
.ends
"""


class OpenNetlist(unittest.TestCase):

    def test_gate_of_the_named_device_moves_to_the_test_node(self):
        text, net = open_loop.open_netlist(NETLIST, "bosrin_v2i", "xfollow")
        self.assertEqual(net, "ota")
        self.assertIn("xfollow dp loopgate vr vss", text)
        self.assertIn("vloopinject ota loopgate dc 0 ac 1", text)
        self.assertIn("iloopinject 0 loopgate dc 0 ac 0", text)
        self.assertIn("vloopsense ota loopdrive dc 0", text)
        self.assertIn("xfollow a b vss vss", text)

    def test_break_lies_inside_the_right_subcircuit(self):
        text, _ = open_loop.open_netlist(NETLIST, "bosrin_v2i", "xfollow")
        lines = text.splitlines()
        self.assertLess(lines.index(".subckt bosrin_v2i vctrl ibv en settle vbn vdd vss"),
                        lines.index("vloopinject ota loopgate dc 0 ac 1"))
        self.assertEqual(lines[lines.index("vloopsense ota loopdrive dc 0") + 1], ".ends")

    def test_both_halves_of_a_stacked_load_move(self):
        text, net = open_loop.open_netlist(NETLIST, "bosrin_replica", ("xloadtop", "xloadbottom"))
        self.assertEqual(net, "vbpr")
        self.assertIn("xloadtop loadmid loopgate vdd vdd", text)
        self.assertIn("xloadbottom rl loopgate loadmid vdd", text)
        self.assertEqual(text.count("vloopinject vbpr loopgate"), 1)

    def test_devices_on_different_gates_fail(self):
        with self.assertRaises(measure.MeasureError):
            open_loop.open_netlist(NETLIST, "bosrin_replica", ("xloadtop", "xother"))

    def test_one_missing_device_of_several_fails(self):
        with self.assertRaises(measure.MeasureError):
            open_loop.open_netlist(NETLIST, "bosrin_replica", ("xloadtop", "xload"))

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(measure.MeasureError):
            open_loop.open_netlist(NETLIST, "bosrin_other2", "xload")

    def test_missing_device_fails(self):
        with self.assertRaises(measure.MeasureError):
            open_loop.open_netlist(NETLIST, "bosrin_v2i", "xloadtop")


class KnownLoop(unittest.TestCase):
    """The two-pole loop of tests/cases/two_pole_loop.spice, broken at its capacitive gate."""

    GM_R1, R1C1, GM_R2, R2 = 100.0, 100e3 * 10e-12, 1.0, 1e3
    C2, CGATE = 1e-12, 4e-12

    def exact(self, freq, load):
        s = 2j * np.pi * np.asarray(freq)
        return self.GM_R1 / (1 + s * self.R1C1) * self.GM_R2 / (1 + s * self.R2 * (self.C2 + load))

    def measured(self):
        with open(os.path.join(CASES, "two_pole_loop.spice")) as handle:
            text, net = open_loop.open_netlist(handle.read(), "bosrin_twopole", "xin")
        self.assertEqual(net, "y")
        with tempfile.TemporaryDirectory() as folder:
            deck = (f"known loop\n{text}xtop bosrin_twopole\n.control\nset wr_singlescale\n"
                    f"set wr_vecnames\nop\n{open_loop.injections('xtop')}\n.endc\n.end\n")
            open_loop.ngspice(folder, "known.sp", deck)
            return open_loop.loop_gain(folder)

    def test_loop_gain_keeps_the_gate_on_its_net(self):
        freq, loop = self.measured()
        exact = self.exact(freq, self.CGATE)
        np.testing.assert_allclose(loop, exact, rtol=1e-3)
        margin, unity = measure.phase_margin(freq, loop)
        exact_margin, exact_unity = measure.phase_margin(freq, exact)
        self.assertAlmostEqual(margin, exact_margin, delta=0.1)
        self.assertAlmostEqual(unity / exact_unity, 1.0, delta=1e-3)
        # a break that unloads the gate's driving net reads about 19 degrees more
        unloaded, _ = measure.phase_margin(freq, self.exact(freq, 0.0))
        self.assertGreater(unloaded - margin, 10.0)

    def test_missing_injection_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "loopvoltage.data"), "w") as handle:
                handle.write("frequency drivere driveim gatere gateim\n10 1 0 1 0\n")
            with self.assertRaises(measure.MeasureError):
                open_loop.loop_gain(folder)

    def test_runs_at_different_frequencies_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "loopvoltage.data"), "w") as handle:
                handle.write("frequency drivere driveim gatere gateim\n10 -5 0 1 0\n100 -4 0 1 0\n")
            with open(os.path.join(folder, "loopcurrent.data"), "w") as handle:
                handle.write("frequency probere probeim\n10 -0.5 0 \n200 -0.5 0\n")
            with self.assertRaises(measure.MeasureError):
                open_loop.loop_gain(folder)


class Macro(unittest.TestCase):
    def test_schematic_core_only_without_a_drawn_one(self):
        plain = open_loop.macro(".subckt bosrin_delay a b\n.ends\n", 0.3, "/r", "{vdd}")
        self.assertIn(".include /r/circuits/bosrin_core.spice", plain)
        self.assertIn(".include /r/circuits/bosrin.spice", plain)
        self.assertIn(".param vctrl=0.3", plain)
        drawn = open_loop.macro(".subckt bosrin_core outp outn\n.ends\n", 0.3, "/r", "{vdd}")
        self.assertNotIn("bosrin_core.spice", drawn)
        self.assertIn(".include /r/circuits/bosrin.spice", drawn)


class Nodesets(unittest.TestCase):

    STATE = {"xtop.xcore.out1p": 1.70, "xtop.xcore.out1n": 1.40, "xtop.outp": 1.50,
             "xtop.xcore.tail1": 0.86, "xtop.xcore.tail2": 0.80, "xtop.vbn": 0.797,
             "xtop.xconv.ampout": 1.79, "xtop.xconv.stage1": 0.0,
             "xtop.xconv.sampled": 1.8, "xtop.xconv.sampleb": 0.0,
             "xtop.xconv.held": 0.01, "xtop.xconv.released": 1.79, "vdd": 1.8}

    def seeds(self, state):
        lines = open_loop.nodesets(state).splitlines()
        return {line.split()[1].split("=")[0]: float(line.split("=")[1]) for line in lines}

    def test_ring_outputs_unseeded_and_tails_at_their_mean(self):
        seeds = self.seeds(self.STATE)
        self.assertNotIn("v(xtop.xcore.out1p)", seeds)
        self.assertNotIn("v(xtop.xcore.out1n)", seeds)
        self.assertNotIn("v(xtop.outp)", seeds)
        self.assertAlmostEqual(seeds["v(xtop.xcore.tail1)"], 0.83)
        self.assertAlmostEqual(seeds["v(xtop.xcore.tail2)"], 0.83)
        self.assertAlmostEqual(seeds["v(xtop.vbn)"], 0.797)

    def test_order_of_the_tails_does_not_matter(self):
        swapped = dict(self.STATE, **{"xtop.xcore.tail1": 0.80, "xtop.xcore.tail2": 0.86})
        self.assertEqual(self.seeds(swapped), self.seeds(self.STATE))

    def test_converter_seeded_and_top_nodes_unseeded(self):
        seeds = self.seeds(self.STATE)
        self.assertAlmostEqual(seeds["v(xtop.xconv.ampout)"], 1.79)
        self.assertAlmostEqual(seeds["v(xtop.xconv.held)"], 0.01)
        self.assertNotIn("v(vdd)", seeds)

    def test_balance_shorts_each_stage_for_dc_alone(self):
        pairs = set()
        for line in open_loop.BALANCE.splitlines():
            name, plus, minus, value = line.split()
            self.assertTrue(name.startswith("l"))
            self.assertGreaterEqual(float(value), 1e8)
            self.assertTrue(plus.startswith(open_loop.RING) and minus.startswith(open_loop.RING))
            self.assertEqual(plus[:-1], minus[:-1])
            self.assertEqual((plus[-1], minus[-1]), ("p", "n"))
            pairs.add(plus[:-1])
        self.assertEqual(len(pairs), 4)

    def test_no_ring_node_fails(self):
        with self.assertRaises(measure.MeasureError):
            open_loop.nodesets({"xtop.vbn": 0.8})


if __name__ == "__main__":
    unittest.main()


class Running(unittest.TestCase):

    RUNNING = {"xtop.settle": 0.001, "xtop.xreplica.sdelb": 1.799, "xtop.settled": 1.799, "vdd": 1.8}

    def test_running_state_passes(self):
        open_loop.check_running(self.RUNNING)

    def test_settle_high_fails(self):
        with self.assertRaises(measure.MeasureError):
            open_loop.check_running(dict(self.RUNNING, **{"xtop.settle": 1.8}))

    def test_vbp_bypass_closed_fails(self):
        with self.assertRaises(measure.MeasureError):
            open_loop.check_running(dict(self.RUNNING, **{"xtop.xreplica.sdelb": 0.0}))

    def test_settled_low_fails(self):
        with self.assertRaises(measure.MeasureError):
            open_loop.check_running(dict(self.RUNNING, **{"xtop.settled": 0.0}))

    def test_half_supply_taken_from_the_run(self):
        # 1.0 V is below half of 1.98 V and above half of 1.62 V
        open_loop.check_running({"xtop.settle": 0.0, "xtop.xreplica.sdelb": 1.0, "xtop.settled": 1.0, "vdd": 1.62})
        with self.assertRaises(measure.MeasureError):
            open_loop.check_running({"xtop.settle": 0.0, "xtop.xreplica.sdelb": 1.98, "xtop.settled": 0.95,
                                     "vdd": 1.98})
        with self.assertRaises(measure.MeasureError):
            open_loop.check_running({"xtop.settle": 0.0, "xtop.xreplica.sdelb": 0.95, "xtop.settled": 1.98,
                                     "vdd": 1.98})

    def test_missing_node_fails(self):
        for name in self.RUNNING:
            with self.assertRaises(measure.MeasureError):
                open_loop.check_running({k: v for k, v in self.RUNNING.items() if k != name})


class Runner(unittest.TestCase):

    DECK = "runner check\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{line}\n.endc\n.end\n"

    def test_control_error_on_stderr_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                open_loop.ngspice(folder, "bad.sp", self.DECK.format(line="let missing = v(nosuch)"))
            text = open_loop.ngspice(folder, "good.sp", self.DECK.format(line="print v(a)"))
            self.assertRegex(text, r"v\(a\) = 1\.0+e\+00")
