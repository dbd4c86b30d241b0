"""Known-answer tests of the model bench's fits and comparison, on the waves in
tests/cases/model/ (written by generate.py there from known parameters), and of the model itself
in Icarus on the same ramp."""
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "model"
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(CASES))
import generate  # noqa: E402
import model  # noqa: E402
from operating import BenchError  # noqa: E402

TRUTH = generate.TRUTH
NAMES = ["time", "outp", "outn"]


def wave(name, count):
    return model.read_wave(CASES / f"{name}.txt", NAMES, model.first_sample() + count * model.PERIOD)


def sine_terms(held):
    frequency = model.SINE_BIN / model.SINE_COUNT / model.PERIOD
    return model.sine_terms(held, model.SINE_BIN, model.AMPLITUDE, frequency,
                            model.first_sample() + model.PHI1_FALL)


class Sine(unittest.TestCase):
    def test_known_answer_from_the_case(self):
        held = model.at(wave("sine", model.SINE_COUNT), model.held_instants(model.SINE_COUNT))
        terms = sine_terms(held)
        self.assertAlmostEqual(terms["gain_error"], TRUTH["gain_error"], delta=1e-8)
        self.assertAlmostEqual(terms["a2"], TRUTH["a2"], delta=1e-7)
        self.assertAlmostEqual(terms["a3"], TRUTH["a3"], delta=1e-7)
        self.assertAlmostEqual(terms["track_tau"], TRUTH["track_tau"], delta=1e-12)
        drooped = TRUTH["offset"] + TRUTH["droop"] * (model.ADC_INSTANT - model.PHI2_RISE)
        self.assertAlmostEqual(terms["offset_sine"], drooped, delta=1e-9)
        self.assertLess(abs(terms["hd2_quadrature"]) + abs(terms["hd3_quadrature"]), 1e-9)

    def test_signs_and_scale(self):
        truth = dict(TRUTH, a2=-2 * TRUTH["a2"], a3=-TRUTH["a3"], track_tau=2 * TRUTH["track_tau"],
                     gain_error=+1e-3)
        terms = sine_terms(generate.sine_samples(truth))
        self.assertAlmostEqual(terms["a2"], -6e-4, delta=1e-7)
        self.assertAlmostEqual(terms["a3"], 2e-3, delta=1e-7)
        self.assertAlmostEqual(terms["track_tau"], 18e-9, delta=1e-12)
        self.assertAlmostEqual(terms["gain_error"], 1e-3, delta=1e-8)

    def test_other_bin_and_count(self):
        truth = dict(TRUTH, track_tau=3e-9)
        held = generate.sine_samples(truth, count=32, signal_bin=3)
        terms = model.sine_terms(held, 3, model.AMPLITUDE, 3 / 32 / model.PERIOD,
                                 model.first_sample() + model.PHI1_FALL)
        self.assertAlmostEqual(terms["a3"], TRUTH["a3"], delta=1e-7)
        self.assertAlmostEqual(terms["track_tau"], 3e-9, delta=1e-12)

    def test_a_held_sine_ahead_of_its_input_fails(self):
        held = generate.sine_samples(dict(TRUTH, track_tau=-5e-9))
        with self.assertRaises(BenchError):
            sine_terms(held)

    def test_harmonic_on_nyquist_fails(self):
        with self.assertRaises(BenchError):
            model.harmonic(np.ones(16, dtype=complex), 2, 4, 0.0)

    def test_a_nan_fails(self):
        held = generate.sine_samples()
        held[3] = math.nan
        with self.assertRaises(BenchError):
            sine_terms(held)


class Zero(unittest.TestCase):
    def test_known_answer_from_the_case(self):
        terms = model.zero_terms(wave("zero", model.ZERO_COUNT))
        drooped = TRUTH["offset"] + TRUTH["droop"] * (model.ADC_INSTANT - model.PHI2_RISE)
        self.assertAlmostEqual(terms["zero_held"], drooped, delta=1e-12)
        self.assertAlmostEqual(terms["pedestal"], TRUTH["pedestal"], delta=1e-12)


class Fitted(unittest.TestCase):
    def test_every_parameter_from_the_cases(self):
        held = model.at(wave("sine", model.SINE_COUNT), model.held_instants(model.SINE_COUNT))
        step = model.read_wave(CASES / "step.txt", NAMES, model.step_holds()[-1] + model.STRETCH)
        parameters = model.fitted(held, wave("zero", model.ZERO_COUNT), step)
        for name in ("gain_error", "a2", "a3", "offset", "pedestal", "track_tau", "share", "slew", "droop"):
            self.assertAlmostEqual(parameters[name], TRUTH[name], delta=1e-3 * abs(TRUTH[name]), msg=name)
        self.assertEqual(set(model.PLUSARGS) - set(parameters), set())


class Step(unittest.TestCase):
    def test_known_answer_from_the_case(self):
        stop = model.step_holds()[-1] + model.STRETCH
        terms = model.step_terms(model.read_wave(CASES / "step.txt", NAMES, stop))
        self.assertAlmostEqual(terms["share"], TRUTH["share"], delta=1e-4)
        self.assertAlmostEqual(terms["slew"] / TRUTH["slew"], 1, delta=1e-3)
        self.assertAlmostEqual(terms["droop"], TRUTH["droop"], delta=1e-3)
        self.assertAlmostEqual(terms["droop_up"], terms["droop_down"], delta=1e-3)
        # the case's charge sharing takes SHARE_TIME before the slew starts, so it settles
        # that much later than from the flip
        size = (model.AMPLITUDE + generate.BEFORE_FLIP) * (1 - TRUTH["share"])
        knee = TRUTH["slew"] * TRUTH["tau"]
        settle = model.SHARE_TIME + (size - knee) / TRUTH["slew"] + TRUTH["tau"] * math.log(knee / model.SETTLE_BAND)
        self.assertAlmostEqual(terms["settle"], settle, delta=0.3e-9)
        tau, slew = terms["tau"], terms["slew"]
        size = (model.AMPLITUDE + generate.BEFORE_FLIP) * (1 - terms["share"])
        from_flip = (size - slew * tau) / slew + tau * math.log(slew * tau / model.SETTLE_BAND)
        self.assertAlmostEqual(from_flip, terms["settle"], delta=0.02e-9)
        self.assertGreater(tau, TRUTH["tau"])
        self.assertLess(tau, TRUTH["tau"] + model.SHARE_TIME)

    def hold(self, truth, step):
        before, time, value = generate.hold_wave(step, truth, length=2 * model.STRETCH)
        time = np.concatenate([[-1e-9], time])
        return model.hold_terms(time, np.concatenate([[before], value]), 0.0, step)

    def test_twice_the_time_constant_reads_about_twice(self):
        truth = dict(TRUTH, slew=1e9)
        short = self.hold(dict(truth, tau=5e-9), 0.5)["tau"]
        long = self.hold(dict(truth, tau=10e-9), 0.5)["tau"]
        self.assertAlmostEqual(long / short, 2.0, delta=0.15)

    def test_falling_step_reads_as_rising(self):
        up, down = self.hold(TRUTH, 0.5), self.hold(TRUTH, -0.5)
        for name in ("share", "slew", "tau", "settle"):
            self.assertAlmostEqual(up[name], down[name], delta=1e-6 * abs(up[name]))

    def test_half_the_slew_reads_half(self):
        full, half = self.hold(TRUTH, 0.5), self.hold(dict(TRUTH, slew=TRUTH["slew"] / 2), 0.5)
        self.assertAlmostEqual(half["slew"] / full["slew"], 0.5, delta=1e-3)

    def test_a_small_step_fails(self):
        with self.assertRaises(BenchError):
            self.hold(TRUTH, 0.05)

    def test_pure_exponential_settling(self):
        self.assertAlmostEqual(model.settle_time_of(0.0, 10e-9, 1e12, 0.5, 0.5e-3), 10e-9 * math.log(1000),
                               delta=1e-15)
        self.assertEqual(model.settle_time_of(0.5, 10e-9, 1e12, 0.5e-3, 0.5e-3), 0.0)


class Ramp(unittest.TestCase):
    def check(self, model_held, transistors, error, worst):
        got, where = model.ramp_error(model_held, transistors)
        self.assertAlmostEqual(got, error, delta=1e-12)
        self.assertEqual(where, worst)

    def test_worst_in_both_orders(self):
        transistors = np.linspace(-0.5, 0.5, 8)
        model_held = transistors.copy()
        model_held[2] += 0.3e-3
        model_held[6] -= 0.4e-3
        self.check(model_held, transistors, 0.4e-3, 6)
        self.check(transistors, model_held, 0.4e-3, 6)
        model_held[6] += 0.2e-3
        self.check(model_held, transistors, 0.3e-3, 2)

    def test_unequal_lengths_and_nan_fail(self):
        with self.assertRaises(BenchError):
            model.ramp_error(np.zeros(63), np.zeros(64))
        with self.assertRaises(BenchError):
            model.ramp_error(np.array([0.0, math.nan]), np.zeros(2))


class Files(unittest.TestCase):
    def test_garbled_file_fails(self):
        with self.assertRaises(BenchError):
            model.read_wave(CASES / "garbled.txt", NAMES, 1e-6)

    def test_short_record_fails(self):
        with self.assertRaises(BenchError):
            wave("zero", model.ZERO_COUNT + 1)

    def test_wrong_columns_fail(self):
        with self.assertRaises(BenchError):
            model.read_wave(CASES / "zero.txt", ["time", "outn", "outp"], 1e-6)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            model.read_wave(CASES / "absent.txt", NAMES, 1e-6)

    def test_an_instant_outside_the_record_fails(self):
        with self.assertRaises(BenchError):
            model.at(wave("zero", model.ZERO_COUNT), [model.first_sample() + 10 * model.PERIOD])


class Icarus(unittest.TestCase):
    """The model on the ramp, with the case's parameters, against the case's held samples."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = model.compile_model(cls.folder.name)
        start, end = model.ramp_times()
        cls.stimulus = {"stimulus": "ramp", "amplitude": model.AMPLITUDE,
                        "ramp_start": f"{start:.9g}", "ramp_end": f"{end:.9g}"}
        cls.transistors = model.at(wave("ramp", model.RAMP_COUNT), model.held_instants(model.RAMP_COUNT))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def ramp(self, parameters):
        return model.model_run(self.folder.name, self.binary, "ramp", parameters, model.RAMP_COUNT, self.stimulus)

    def test_model_follows_its_parameters(self):
        error, _ = model.ramp_error(self.ramp(TRUTH), self.transistors)
        self.assertLess(error, 5e-6)

    def test_perturbed_gain_error_shows(self):
        perturbed = dict(TRUTH, gain_error=TRUTH["gain_error"] + model.PERTURBATION)
        error, worst = model.ramp_error(self.ramp(perturbed), self.transistors)
        largest = np.max(np.abs(generate.ramp_samples()))
        self.assertAlmostEqual(error, model.PERTURBATION * largest, delta=10e-6)
        self.assertIn(worst, (0, model.RAMP_COUNT - 1))

    def test_lag_counts(self):
        error, _ = model.ramp_error(self.ramp(dict(TRUTH, track_tau=2 * TRUTH["track_tau"])), self.transistors)
        slope = 2 * model.AMPLITUDE / (model.RAMP_COUNT * model.PERIOD)
        self.assertAlmostEqual(error, slope * TRUTH["track_tau"], delta=5e-6)

    def test_bad_plusargs_fail(self):
        with self.assertRaises(BenchError):
            model.model_run(self.folder.name, self.binary, "bad", TRUTH, model.RAMP_COUNT, {"stimulus": "ramp"})


if __name__ == "__main__":
    unittest.main()
