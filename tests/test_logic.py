"""Tests of the logic bench's runner (benches/logic.py) on small testbenches in tests/cases."""
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from io import StringIO

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402
from operating import BenchError  # noqa: E402

CASES = "tests/cases/logic"


def failures(name):
    with tempfile.TemporaryDirectory() as folder, redirect_stdout(StringIO()):
        return logic.failures_of(folder, name, [f"{CASES}/{name}.sv"])


class Runner(unittest.TestCase):
    def test_count_is_read(self):
        self.assertEqual(failures("three_failures"), 3)

    def test_unfinished_testbench_fails(self):
        with self.assertRaises(BenchError):
            failures("unfinished")

    def test_testbench_without_a_count_fails(self):
        with self.assertRaises(BenchError):
            failures("no_count")

    def test_testbench_that_does_not_compile_fails(self):
        with self.assertRaises(BenchError):
            failures("broken")

    def test_sequencer_testbench_catches_a_late_run(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(ROOT, "rtl", "seq.sv")) as handle:
                source = handle.read()
            late = source.replace("INIT_PERIODS = 4", "INIT_PERIODS = 5")
            self.assertNotEqual(late, source)
            path = os.path.join(folder, "seq_late.sv")
            with open(path, "w") as handle:
                handle.write(late)
            with redirect_stdout(StringIO()):
                clean = logic.failures_of(folder, "clean", ["rtl/seq.sv",
                                                            "benches/logic/seq_reset_tb.sv"])
                caught = logic.failures_of(folder, "late", [path, "benches/logic/seq_reset_tb.sv"])
            self.assertEqual(clean, 0)
            self.assertGreater(caught, 0)


if __name__ == "__main__":
    unittest.main()
