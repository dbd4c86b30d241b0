"""Known-answer tests of the sequencer's leakage sum (flow/leakage.py) on tests/cases/leakage."""
import os
import subprocess
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import leakage  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "leakage")


def case(name):
    return os.path.join(CASES, name)


class Sum(unittest.TestCase):
    def test_known_answer(self):
        # three flops at 2 nW (the fourth is commented out), an inverter at 0.5 nW, a decap at
        # 0.1 nW; fill and tap cells have no devices
        values = leakage.leakage(leakage.instances(case("netlist.v")),
                                 leakage.liberty(case("small.lib")))
        self.assertAlmostEqual(values["nw"], 6.6, places=9)
        self.assertAlmostEqual(values["worst_state_nw"], 9.85, places=9)
        self.assertAlmostEqual(values["ua"], 6.6 / 1.8 * 1e-3, places=12)

    def test_unit_and_supply_are_read(self):
        values = leakage.leakage(leakage.instances(case("netlist.v")),
                                 leakage.liberty(case("small_pw.lib")))
        self.assertAlmostEqual(values["nw"], 6.6e-3, places=12)
        self.assertAlmostEqual(values["ua"], 6.6e-3 / 1.95 * 1e-3, places=15)

    def test_worst_state_in_both_orders(self):
        cells = leakage.liberty(case("small.lib"))["cells"]
        self.assertEqual(cells["small__dfrtn_1"], (2.0, 3.0))
        self.assertEqual(cells["small__inv_1"], (0.5, 0.75))
        self.assertEqual(cells["small__decap_4"], (0.1, 0.1))

    def test_instances(self):
        self.assertEqual(dict(leakage.instances(case("netlist.v"))),
                         {"small__dfrtn_1": 3, "small__inv_1": 1, "small__decap_4": 1,
                          "sky130_fd_sc_hd__fill_2": 1, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1})


class Failures(unittest.TestCase):
    def test_cell_missing_from_the_liberty_fails(self):
        with self.assertRaises(ValueError):
            leakage.leakage(leakage.instances(case("unknown_cell.v")),
                            leakage.liberty(case("small.lib")))

    def test_garbled_unit_fails(self):
        with self.assertRaises(ValueError):
            leakage.liberty(case("garbled.lib"))

    def test_netlist_without_cells_fails(self):
        with self.assertRaises(ValueError):
            leakage.instances(case("empty.v"))

    def test_missing_file_exits_nonzero(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "leakage.py"),
                                 case("netlist.v"), case("absent.lib")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("leakage_", result.stdout)

    def test_command_prints_each_corner(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "leakage.py"),
                                 case("netlist.v"), case("small.lib"), case("small_pw.lib")],
                                capture_output=True, text=True, check=True)
        self.assertIn("leakage_tt_025C_1v80_nw = 6.6\n", result.stdout)
        self.assertIn("leakage_tt_025C_1v95_nw = 0.0066\n", result.stdout)


if __name__ == "__main__":
    unittest.main()
