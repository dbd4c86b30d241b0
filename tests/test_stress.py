"""Known-answer tests of the stress bench's post script."""
import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
CASES = os.path.join(HERE, "cases", "stress")
sys.path.insert(0, BENCHES)
import stress  # noqa: E402

SCRIPT = os.path.join(BENCHES, "stress.py")
NODES = ["ina", "inb", "vdd", "xdut.inner", "xdut.xone.k", "xdut.xone.m", "xdut.xtwo.k", "xdut.xtwo.m"]


def case_devices(cell_file="pair.spice"):
    return stress.devices(os.path.join(CASES, "assembly.spice"), os.path.join(CASES, "harness.inc"),
                          os.path.join(CASES, cell_file), cells=("pair",))


def quiet_record(points=6, vdd=1.8):
    """Every node at a level that stresses nothing: 0.9 V, vdd at vdd, sources at 0.2 V."""
    record = {"time": np.arange(points) * 1e-6}
    for name in NODES:
        record[name] = np.full(points, 0.9)
    record["vdd"] = np.full(points, vdd)
    record["xdut.xone.m"] = np.full(points, 0.2)
    record["xdut.xtwo.m"] = np.full(points, 0.2)
    return record


def write_raw(path, record, points=None, flags="real"):
    names = list(record)
    count = len(record["time"]) if points is None else points
    header = ["Title: * test", "Date: now", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{k}\t{name if name == 'time' else f'v({name})'}\tvoltage" for k, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.column_stack([record[name] for name in names]).astype("<f8").tobytes())


class Devices(unittest.TestCase):
    def test_hierarchy_names_every_terminal(self):
        found = {name: (kind, terminals) for name, kind, terminals in case_devices()}
        self.assertEqual(sorted(found), ["xdut.xone.xmn", "xdut.xone.xmp", "xdut.xtwo.xmn", "xdut.xtwo.xmp"])
        self.assertEqual(found["xdut.xone.xmn"], ("n", {"d": "xdut.inner", "g": "ina", "s": "xdut.xone.m", "b": "0"}))
        self.assertEqual(found["xdut.xtwo.xmp"], ("p", {"d": "inb", "g": "xdut.xtwo.k", "s": "vdd", "b": "vdd"}))

    def test_saves_cover_every_node_but_ground(self):
        saved = " ".join(stress.save_lines(case_devices()))
        for name in NODES:
            self.assertIn(f"v({name})", saved)
        self.assertNotIn("v(0)", saved)

    def test_cells_it_cannot_judge_fail(self):
        for cell_file in ("three_terminals.spice", "high_voltage.spice", "nested.spice"):
            with self.subTest(cell_file), self.assertRaises(ValueError):
                case_devices(cell_file)

    def test_missing_instance_fails(self):
        with self.assertRaises(ValueError):
            stress.devices(os.path.join(CASES, "assembly.spice"), os.path.join(CASES, "harness.inc"),
                           os.path.join(CASES, "pair.spice"), cells=("pair", "sampler"))


class Worst(unittest.TestCase):
    def worst(self, record):
        return stress.worst_stress(record, case_devices())[0]

    def test_gate_source_known_answer(self):
        record = quiet_record()
        record["xdut.xtwo.k"][3] = -0.5
        value, device, pair, time = self.worst(record)["across"]
        self.assertAlmostEqual(value, 2.3, places=9)
        self.assertEqual((device, pair), ("xdut.xtwo.xmp", "g-s"))
        self.assertAlmostEqual(time, 3e-6)

    def test_larger_wins_in_either_order(self):
        for first, second, expected in ((-0.6, -0.4, "xdut.xone.xmp"), (-0.4, -0.6, "xdut.xtwo.xmp")):
            record = quiet_record()
            record["xdut.xone.k"][1] = first
            record["xdut.xtwo.k"][2] = second
            with self.subTest(expected):
                value, device, _, _ = self.worst(record)["across"]
                self.assertEqual(device, expected)
                self.assertAlmostEqual(value, 2.4, places=9)

    def test_drain_source_and_gate_drain(self):
        record = quiet_record()
        record["xdut.inner"][4] = 2.3
        record["ina"][4] = -0.2
        value, device, pair, _ = self.worst(record)["across"]
        self.assertAlmostEqual(value, 2.5, places=9)
        self.assertEqual((device, pair), ("xdut.xone.xmn", "g-d"))

    def test_body_bias_signs(self):
        record = quiet_record()
        # nfet source 0.25 V below its body: forward
        record["xdut.xone.m"][2] = -0.25
        # pfet drain 0.1 V above its body: forward, smaller
        record["inb"][3] = 1.9
        # nfet with both diffusions at 1.5 V over a grounded body: reverse
        record["xdut.xtwo.m"][5] = 1.5
        record["inb"][5] = 1.6
        worst = self.worst(record)
        self.assertAlmostEqual(worst["forward"][0], 0.25, places=9)
        self.assertEqual(worst["forward"][1], "xdut.xone.xmn")
        self.assertAlmostEqual(worst["reverse"][0], 1.5, places=9)
        self.assertEqual(worst["reverse"][1], "xdut.xtwo.xmn")

    def test_pfet_forward(self):
        record = quiet_record()
        record["xdut.inner"][1] = 2.1
        worst = self.worst(record)
        self.assertAlmostEqual(worst["forward"][0], 0.3, places=9)
        self.assertEqual(worst["forward"][1], "xdut.xone.xmp")

    def test_unsaved_terminal_fails(self):
        record = quiet_record()
        del record["xdut.xtwo.m"]
        with self.assertRaises(ValueError):
            self.worst(record)


class Script(unittest.TestCase):
    def test_raw_round_trip(self):
        record = quiet_record()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.raw")
            write_raw(path, record)
            back = stress.read_raw(path)
        self.assertEqual(sorted(back), sorted(record))
        np.testing.assert_array_equal(back["xdut.xone.m"], record["xdut.xone.m"])

    def test_truncated_or_complex_raw_fails(self):
        record = quiet_record()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.raw")
            write_raw(path, record, points=7)
            with self.assertRaises(ValueError):
                stress.read_raw(path)
            write_raw(path, record, flags="complex")
            with self.assertRaises(ValueError):
                stress.read_raw(path)
            with open(path, "w") as handle:
                handle.write("time v(a)\n0 1\n")
            with self.assertRaises(ValueError):
                stress.read_raw(path)

    def test_figures_against_the_corner_bound(self):
        record = quiet_record(vdd=1.98)
        record["xdut.xtwo.k"][3] = -0.5
        record["xdut.xone.m"][2] = -0.25
        for vdd, bound in ((1.62, 1.95), (1.98, 1.98)):
            with self.subTest(vdd=vdd):
                across, forward, reverse = self.figures(record, vdd)
                self.assertAlmostEqual(across, 100 * (1.98 + 0.5) / bound, places=1)
                self.assertAlmostEqual(forward, 250.0, places=1)

    def figures(self, record, vdd):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            stress.report(record, case_devices(), vdd)
        lines = dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)
        return float(lines["stress_pct"]), float(lines["vbs_fwd_mv"]), float(lines["vbs_rev_pct"])

    def test_missing_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {**os.environ, "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.8"}
            result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            write_raw(os.path.join(folder, stress.WAVE), quiet_record())
            environment.pop("SIGNOFF_VDD")
            result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertIn("SIGNOFF_VDD", result.stderr)
            result = subprocess.run([sys.executable, SCRIPT, "bogus"], env=environment, capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
