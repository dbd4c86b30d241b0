"""Known-answer tests of the loop bench's loop-gain and margin arithmetic."""
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import loop  # noqa: E402
import operating  # noqa: E402

FREQUENCY = np.logspace(3, 9, 961)


def two_pole(dc_gain, first, second, f=FREQUENCY):
    return dc_gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def exact_margin(dc_gain, first, second):
    fine = np.logspace(3, 9, 600001)
    gain = two_pole(dc_gain, first, second, fine)
    k = np.argmin(abs(abs(gain) - 1))
    return fine[k], 180 + np.degrees(np.angle(gain[k]))


class Margin(unittest.TestCase):
    def test_two_pole_loop(self):
        ugf, pm = loop.margin(FREQUENCY, two_pole(3000, 3e3, 20e6))
        expected_ugf, expected_pm = exact_margin(3000, 3e3, 20e6)
        self.assertAlmostEqual(ugf / expected_ugf, 1, delta=2e-3)
        self.assertAlmostEqual(pm, expected_pm, delta=0.2)

    def test_second_pole_twice_as_far_raises_the_margin(self):
        _, near = loop.margin(FREQUENCY, two_pole(3000, 3e3, 10e6))
        _, far = loop.margin(FREQUENCY, two_pole(3000, 3e3, 20e6))
        self.assertAlmostEqual(near, exact_margin(3000, 3e3, 10e6)[1], delta=0.2)
        self.assertGreater(far - near, 10)

    def test_phase_wrapped_by_whole_turns_reads_the_same(self):
        gain = two_pole(3000, 3e3, 20e6)
        _, plain = loop.margin(FREQUENCY, gain)
        _, turned = loop.margin(FREQUENCY, gain * np.exp(2j * np.pi))
        self.assertAlmostEqual(plain, turned, places=6)

    def test_loop_below_unity_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.margin(FREQUENCY, two_pole(0.5, 3e3, 20e6))


class Middlebrook(unittest.TestCase):
    def test_loaded_break_recovers_the_loop_gain(self):
        rng = np.random.default_rng(1)
        gain = two_pole(3000, 3e3, 20e6)
        for _ in range(3):
            ratio = complex(rng.uniform(0.1, 2), rng.uniform(-1, 1))  # Zr/Zf at the break
            tv = gain * (1 + ratio) + ratio
            ti = gain * (1 + 1 / ratio) + 1 / ratio
            self.assertTrue(np.allclose(loop.middlebrook(tv, ti), gain, rtol=1e-9))

    def test_voltage_ratio_alone_is_wrong_under_load(self):
        gain = two_pole(3000, 3e3, 20e6)
        ratio = 0.5
        tv = gain * (1 + ratio) + ratio
        self.assertFalse(np.allclose(tv, gain, rtol=0.1))


class ComplexFile(unittest.TestCase):
    def test_columns_pair_up(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            with open(path, "w") as handle:
                handle.write("frequency v(a) v(a) v(b) v(b)\n1e3 1 2 3 4\n1e4 5 6 7 8\n")
            columns = loop.read_complex(path)
            self.assertEqual(columns["v(a)"][1], 5 + 6j)
            self.assertEqual(columns["v(b)"][0], 3 + 4j)

    def test_unpaired_or_short_rows_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            with open(path, "w") as handle:
                handle.write("frequency v(a) v(b)\n1e3 1 2\n")
            with self.assertRaises(loop.BenchError):
                loop.read_complex(path)
            with open(path, "w") as handle:
                handle.write("frequency v(a) v(a)\n1e3 1 2\n1e4 5\n")
            with self.assertRaises(ValueError):
                loop.read_complex(path)


class Levels(unittest.TestCase):
    """The level correction on a node that a loop also pulls, as cmfb is."""

    def test_secant_converges_on_a_linear_node(self):
        phase = "hold"
        target = {"xp": 0.5, "bp_p": 0.8, "xn": 0.5, "bp_n": 0.8, "cmfb": 0.7, "outp": 0.8,
                  "outn": 0.8, "xswfp.top": 2.5, "xswfn.top": 2.5}

        def respond(levels):
            # each node follows its level with a gain unlike the resistors' alone, plus a leak
            op = dict(target)
            op["xp"] = 0.3 * levels["xp"] + 0.33
            op["xn"] = 0.3 * levels["xn"] + 0.33
            op["outp"] = op["outn"] = 1.1 - 0.2 * levels["cmfb"]
            op["xswfp.top"] = 0.9 * levels["xswfp.top"] + 0.1
            op["xswfn.top"] = 0.9 * levels["xswfn.top"] + 0.1
            return op

        levels = operating.first_levels(phase, target)
        history = []
        for _ in range(4):
            op = respond(levels)
            history.append((levels, op))
            levels = operating.corrected(phase, target, history)
        op = respond(levels)
        for node in ("xp", "xn", "outp", "xswfp.top"):
            self.assertAlmostEqual(op[node], target[node], places=9)


if __name__ == "__main__":
    unittest.main()
