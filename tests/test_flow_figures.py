"""Known-answer tests of the flow bench's figures (flow/figures.py)."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")
REPORTS = [os.path.join(CASES, name)
           for name in ("route_drc.rpt", "finish.rpt", "corner_slow.log", "corner_fast.log")]


class Figures(unittest.TestCase):
    def test_known_reports(self):
        values = figures.figures(*REPORTS)
        self.assertEqual(values["drc"], 2)
        self.assertEqual(values["antenna"], 1)
        # slew 1 and cap 2 from the flow, cap 1 from the slow corner
        self.assertEqual(values["electrical"], 4)
        self.assertEqual(values["flow_timing"], 3)
        self.assertEqual(values["violations"], 10)
        self.assertAlmostEqual(values["slack_slow_ns"], 1.4929, places=4)
        self.assertAlmostEqual(values["slack_fast_ns"], -0.25, places=4)

    def test_worst_of_setup_and_hold_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            swapped = os.path.join(folder, "corner.log")
            with open(swapped, "w") as handle:
                handle.write("antenna = 0\nmax_slew = 0\nmax_capacitance = 0\n"
                             "setup_s = 2e-9\nhold_s = 3e-9\n")
            values = figures.figures(REPORTS[0], REPORTS[1], swapped, REPORTS[3])
            self.assertAlmostEqual(values["slack_slow_ns"], 2.0, places=6)
            self.assertAlmostEqual(values["slack_fast_ns"], -0.25, places=6)
            values = figures.figures(REPORTS[0], REPORTS[1], REPORTS[3], swapped)
            self.assertAlmostEqual(values["slack_slow_ns"], -0.25, places=6)
            self.assertAlmostEqual(values["slack_fast_ns"], 2.0, places=6)

    def test_clean_route_report_is_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = os.path.join(folder, "route_drc.rpt")
            open(empty, "w").close()
            self.assertEqual(figures.routing_violations(empty), 0)

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "figures.py"),
                                     os.path.join(folder, "none.rpt")] + REPORTS[1:],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("violations =", result.stdout)

    def test_report_without_a_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = os.path.join(folder, "corner.log")
            with open(REPORTS[2]) as source, open(garbled, "w") as handle:
                handle.write(source.read().replace("hold_s = ", "hold_s: "))
            with self.assertRaises(ValueError):
                figures.figures(REPORTS[0], REPORTS[1], garbled, REPORTS[3])
            finish = os.path.join(folder, "finish.rpt")
            with open(REPORTS[1]) as source, open(finish, "w") as handle:
                handle.write(source.read().replace("max fanout violation count 0", ""))
            with self.assertRaises(ValueError):
                figures.figures(REPORTS[0], finish, REPORTS[2], REPORTS[3])

    def test_script_prints_the_figures(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "figures.py")] + REPORTS,
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("violations = 10\n", result.stdout)
        self.assertIn("slack_fast_ns = -0.250\n", result.stdout)


if __name__ == "__main__":
    unittest.main()
