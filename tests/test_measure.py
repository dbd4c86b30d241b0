"""Known-answer tests of the benches' post scripts."""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)
import measure  # noqa: E402

SCRIPT = os.path.join(BENCHES, "measure.py")
N = 64
n = np.arange(N)


def tone(bin_, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * n / N + phase)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join([names[0]] + names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in (row[0],) + row) + "\n")


def run(bench, folder):
    return subprocess.run([sys.executable, SCRIPT, bench], env={**os.environ, "SIGNOFF_DIR": folder},
                          capture_output=True, text=True)


class Settle(unittest.TestCase):
    time = np.linspace(0, 3e-6, 30001)

    def exponential(self, tau, start=0.5e-6, final=0.5):
        after = np.clip(self.time - start, 0, None)
        return np.where(self.time < start, 0.0, final * (1 - np.exp(-after / tau)))

    def test_single_pole_known_answer(self):
        tau = 20e-9
        value = self.exponential(tau)
        expected = tau * np.log(0.5 / 0.5e-3)
        got = measure.settle_time(self.time, value, 0.5e-6, 2.9e-6, 0.5e-3)
        self.assertAlmostEqual(got, expected, delta=0.2e-9)

    def test_twice_the_time_constant_reads_twice(self):
        short = measure.settle_time(self.time, self.exponential(10e-9), 0.5e-6, 2.9e-6, 0.5e-3)
        long = measure.settle_time(self.time, self.exponential(20e-9), 0.5e-6, 2.9e-6, 0.5e-3)
        self.assertAlmostEqual(long / short, 2.0, delta=0.02)

    def test_falling_step_and_overshoot(self):
        tau = 15e-9
        falling = -self.exponential(tau)
        got = measure.settle_time(self.time, falling, 0.5e-6, 2.9e-6, 0.5e-3)
        self.assertAlmostEqual(got, tau * np.log(1000), delta=0.2e-9)
        # a late excursion above the band counts as unsettled until it returns
        bump = falling + np.where((self.time > 1.2e-6) & (self.time < 1.3e-6), 2e-3, 0)
        got = measure.settle_time(self.time, bump, 0.5e-6, 2.9e-6, 0.5e-3)
        self.assertAlmostEqual(got, 0.8e-6, delta=1e-9)

    def test_window_outside_record_fails(self):
        with self.assertRaises(ValueError):
            measure.settle_time(self.time, self.exponential(1e-8), 0.5e-6, 4e-6, 0.5e-3)


class Powerup(unittest.TestCase):
    instants = 5.955e-6 + np.arange(40) * 1e-6

    def test_known_settling(self):
        values = 0.8 + 0.1 * np.exp(-(self.instants - 5e-6) / 3e-6)
        settle, final = measure.settled_since(self.instants, values, 5e-6, 2e-3)
        first = np.flatnonzero(np.abs(values - values[-5:].mean()) > 2e-3)[-1] + 1
        self.assertAlmostEqual(settle, self.instants[first] - 5e-6, delta=1e-12)
        self.assertAlmostEqual(final, 0.8, delta=1e-4)

    def test_late_glitch_moves_the_answer(self):
        values = np.full(40, 0.8)
        values[12] = 0.81
        settle, _ = measure.settled_since(self.instants, values, 5e-6, 2e-3)
        self.assertAlmostEqual(settle, self.instants[13] - 5e-6, delta=1e-12)
        values[7], values[12] = 0.81, 0.8
        settle, _ = measure.settled_since(self.instants, values, 5e-6, 2e-3)
        self.assertAlmostEqual(settle, self.instants[8] - 5e-6, delta=1e-12)

    def test_too_few_settled_samples_fail(self):
        values = np.full(40, 0.8)
        values[31] = 0.9
        with self.assertRaises(ValueError):
            measure.settled_since(self.instants, values, 5e-6, 2e-3)

    def test_script_reads_its_file(self):
        with tempfile.TemporaryDirectory() as folder:
            values = 0.8 + 0.05 * (self.instants < 9e-6)
            write(os.path.join(folder, "powerup_samples.txt"),
                  {"instant": self.instants, "cm": values, "ready": np.full(40, 5e-6)})
            result = run("powerup", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("settle_us = 4.955", result.stdout)


class Sfdr(unittest.TestCase):
    def test_third_harmonic_70_db_below(self):
        samples = tone(29, 0.5) + tone((3 * 29) % N, 0.5 * 10 ** (-70 / 20), 0.3)
        self.assertAlmostEqual(measure.sfdr_db(samples)[0], 70.0, places=3)

    def test_factor_of_two_in_the_spur(self):
        samples = tone(29, 0.5) + tone(6, 2 * 0.5 * 10 ** (-70 / 20))
        self.assertAlmostEqual(measure.sfdr_db(samples)[0], 70.0 - 20 * np.log10(2), places=3)

    def test_worst_spur_is_taken_in_both_orders(self):
        small, large = 0.5 * 10 ** (-80 / 20), 0.5 * 10 ** (-68 / 20)
        first = tone(29, 0.5) + tone(6, small) + tone(23, large)
        second = tone(29, 0.5) + tone(6, large) + tone(23, small)
        self.assertAlmostEqual(measure.sfdr_db(first)[0], 68.0, places=3)
        self.assertEqual(measure.sfdr_db(first)[2], 23)
        self.assertAlmostEqual(measure.sfdr_db(second)[0], 68.0, places=3)
        self.assertEqual(measure.sfdr_db(second)[2], 6)

    def test_dc_is_not_a_spur(self):
        samples = tone(29, 0.5) + 0.1 + tone(6, 0.5 * 10 ** (-75 / 20))
        self.assertAlmostEqual(measure.sfdr_db(samples)[0], 75.0, places=3)

    def test_output_that_does_not_follow_reads_negative(self):
        self.assertLess(measure.sfdr_db(tone(29, 1e-4) + tone(6, 1e-2))[0], 0)

    def test_script_prints_the_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "sfdr_held.txt"), {"held": tone(29, 0.5) + tone(23, 0.5e-3)})
            result = run("sfdr", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("sfdr_db = 60.000", result.stdout)


class Wake(unittest.TestCase):
    instants = 39.955e-6 + np.arange(26) * 1e-6

    def record(self, folder, valid_rise, held=None):
        cm = 0.8 + 0.02 * np.exp(-(self.instants - 39e-6) / 1e-6)
        if held is None:
            held = np.full(26, 0.5)
        write(os.path.join(folder, "wake_samples.txt"),
              {"instant": self.instants, "cm": cm, "held": held,
               "ready": np.full(26, 39e-6), "valid_rise": np.full(26, valid_rise)})
        result = run("wake", folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)

    def test_known_settling_and_valid(self):
        # 20 mV decaying with 1 us is within 2 mV after 2.3 us: the sample at 41.955 us
        with tempfile.TemporaryDirectory() as folder:
            figures = self.record(folder, 53.98e-6)
        self.assertEqual(figures["settle_us"], "2.955")
        self.assertEqual(figures["valid_us"], "14.980")
        self.assertEqual(figures["valid_margin_us"], "12.025")

    def test_valid_before_settling_reads_negative(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = self.record(folder, 40.5e-6)
        self.assertEqual(figures["valid_margin_us"], "-1.455")

    def test_first_sample_after_valid_is_taken(self):
        held = np.full(26, 0.5)
        held[14] = 0.5003
        held[15] = 0.4998
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.record(folder, 53.98e-6, held)["first_err_mv"], "-0.2000")
            self.assertEqual(self.record(folder, 52.98e-6, held)["first_err_mv"], "0.3000")

    def test_valid_after_the_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "wake_samples.txt"),
                  {"instant": self.instants, "cm": np.full(26, 0.8), "held": np.full(26, 0.5),
                   "ready": np.full(26, 39e-6), "valid_rise": np.full(26, 70e-6)})
            self.assertNotEqual(run("wake", folder).returncode, 0)


class PowerupRamp(unittest.TestCase):
    instants = 100.955e-6 + np.arange(39) * 1e-6

    def record(self, folder, cm, valid_rise):
        write(os.path.join(folder, "powerup_ramp_samples.txt"),
              {"instant": self.instants, "cm": cm, "ready": np.full(39, 100e-6),
               "valid_rise": np.full(39, valid_rise)})
        result = run("powerup_ramp", folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)

    def test_valid_after_settling(self):
        # the common mode is 10 mV off for the first ten samples, settled from the one at 110.955 us
        cm = 0.8 + 0.01 * (self.instants < 110e-6)
        with tempfile.TemporaryDirectory() as folder:
            figures = self.record(folder, cm, 133.98e-6)
        self.assertEqual(figures["settle_us"], "10.955")
        self.assertEqual(figures["valid_us"], "33.980")
        self.assertEqual(figures["valid_margin_us"], "23.025")
        self.assertEqual(figures["cm_final_v"], "0.80000")

    def test_valid_on_the_ramp_reads_negative(self):
        cm = 0.8 + 0.38 * np.exp(-(self.instants - 100e-6) / 1.5e-6)
        with tempfile.TemporaryDirectory() as folder:
            figures = self.record(folder, cm, 83.98e-6)
        self.assertEqual(figures["valid_us"], "-16.020")
        self.assertLess(float(figures["valid_margin_us"]), -16.02)


class BadInput(unittest.TestCase):
    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for bench in ("step", "powerup", "powerup_ramp", "sfdr", "wake"):
                result = run(bench, folder)
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn(" = ", result.stdout)

    def test_short_or_garbled_records_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sfdr_held.txt")
            write(path, {"held": tone(29, 0.5)[:63]})
            self.assertNotEqual(run("sfdr", folder).returncode, 0)
            write(path, {"other": tone(29, 0.5)})
            self.assertNotEqual(run("sfdr", folder).returncode, 0)
            with open(path, "w") as handle:
                handle.write("held held\n" + " 1.0 abc\n" * 64)
            self.assertNotEqual(run("sfdr", folder).returncode, 0)
            with open(path, "w") as handle:
                handle.write("held held\n" + " 1.0 nan\n" * 64)
            self.assertNotEqual(run("sfdr", folder).returncode, 0)

    def test_unknown_bench_fails(self):
        self.assertNotEqual(subprocess.run([sys.executable, SCRIPT, "nokit"], capture_output=True).returncode, 0)


if __name__ == "__main__":
    unittest.main()
