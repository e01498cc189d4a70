import os
import unittest

from benches import logic_flow, measure

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic_flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Route(unittest.TestCase):

    def test_last_pass_counts(self):
        self.assertEqual(logic_flow.route_violations(case("route.log")), 2)

    def test_log_without_a_count_fails(self):
        text = case("route.log").replace("DRT-0199", "DRT-0198")
        with self.assertRaises(measure.MeasureError):
            logic_flow.route_violations(text)

    def test_garbled_count_fails(self):
        text = "[INFO DRT-0199]   Number of violations = many.\n"
        with self.assertRaises(measure.MeasureError):
            logic_flow.route_violations(text)


class FinalChecks(unittest.TestCase):

    def test_known_report(self):
        slacks, antenna_nets = logic_flow.final_checks(case("final_checks.rpt"))
        self.assertEqual(antenna_nets, 1)
        self.assertEqual(slacks["slow", "setup"], 1.64)
        self.assertEqual(slacks["fast", "hold"], -0.042)

    def test_worst_corner_in_either_order(self):
        text = case("final_checks.rpt")
        slacks, _ = logic_flow.final_checks(text)
        self.assertEqual(logic_flow.worst(slacks, "setup"), 1.64)
        self.assertEqual(logic_flow.worst(slacks, "hold"), -0.042)
        swapped = text.replace("slow", "corner").replace("fast", "slow").replace("corner", "fast")
        slacks, _ = logic_flow.final_checks(swapped)
        self.assertEqual(slacks["fast", "setup"], 1.64)
        self.assertEqual(logic_flow.worst(slacks, "setup"), 1.64)
        self.assertEqual(logic_flow.worst(slacks, "hold"), -0.042)

    def test_missing_corner_or_antennas_fail(self):
        lines = case("final_checks.rpt").splitlines()
        for dropped in range(len(lines)):
            text = "\n".join(lines[:dropped] + lines[dropped + 1:])
            with self.assertRaises(measure.MeasureError, msg=lines[dropped]):
                logic_flow.final_checks(text)

    def test_garbled_lines_fail(self):
        text = case("final_checks.rpt")
        for bad in ("slack slow setup 1.6400", "slack slow setup one", "slack typical setup 1.0",
                    "slack slow removal 1.0", "slack slow setup 1e+21", "slack slow setup inf",
                    "antenna_nets 1", "antenna_nets -1", "worst slack max 1.64"):
            with self.assertRaises(measure.MeasureError, msg=bad):
                logic_flow.final_checks(text + bad + "\n")


class Derates(unittest.TestCase):

    def test_flow_sdc(self):
        self.assertEqual(logic_flow.check_derates(case("final.sdc")), (0.95, 1.05))

    def test_missing_or_weak_derate_fails(self):
        text = case("final.sdc")
        for weak in (text.replace("set_timing_derate -late 1.0500\n", ""),
                     text.replace("set_timing_derate -early 0.9500\n", ""),
                     text.replace("-early 0.9500", "-early 0.9700"),
                     text.replace("-late 1.0500", "-late 1.0250"),
                     text.replace("-early 0.9500", "-late 0.9500")):
            with self.assertRaises(measure.MeasureError):
                logic_flow.check_derates(weak)

    def test_garbled_derate_fails(self):
        text = case("final.sdc")
        for bad in (text.replace("-early 0.9500", "-early"),
                    text.replace("-late 1.0500", "-late 1.05x"),
                    text.replace("-late 1.0500", "-late -cell_delay 1.0500")):
            with self.assertRaises(measure.MeasureError):
                logic_flow.check_derates(bad)


class TimerWarnings(unittest.TestCase):

    def test_port_not_found(self):
        found = logic_flow.timer_warnings(case("sdc_warning.log"))
        self.assertEqual(found, ["[WARNING STA-0366] port 'referance' not found."])

    def test_clean_log(self):
        self.assertEqual(logic_flow.timer_warnings(case("route.log")), [])


if __name__ == "__main__":
    unittest.main()
