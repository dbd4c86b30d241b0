"""Known-answer tests of the finger merge applied to the core's extraction."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import merge_fingers  # noqa: E402

HEADER = "* core, extracted by Magic\n.subckt core a b g vss\n"
FOOTER = ".ends\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


class Merge(unittest.TestCase):
    def test_fingers_in_both_orientations_become_one_instance(self):
        text = HEADER + (
            "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=1\n"
            "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=2 ps=6 w=5 l=1\n"
            "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=3k pd=2 as=1 ps=4 w=5 l=1\n"
            "C0 a vss 1.5e-15\n") + FOOTER
        merged, fingers, count = merge_fingers.merge(text)
        self.assertEqual((fingers, count), (3, 1))
        (words,) = devices(merged)
        self.assertEqual(words[1:6], ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"])
        values = params(words)
        self.assertEqual((values["m"], values["mult"]), ("3", "3"))
        # X1 is turned round, so its source side counts as drain
        self.assertAlmostEqual(float(values["ad"]), (1 + 2 + 3000) / 3)
        self.assertAlmostEqual(float(values["as"]), (3 + 2 + 1) / 3)
        self.assertAlmostEqual(float(values["pd"]), (4 + 6 + 2) / 3)
        self.assertIn("C0 a vss 1.5e-15", merged)

    def test_unequal_devices_stay_apart_in_either_order(self):
        rows = ["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1",
                "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=2",
                "X2 a b g vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1"]
        for order in (rows, rows[::-1]):
            merged, fingers, count = merge_fingers.merge(HEADER + "\n".join(order) + "\n" + FOOTER)
            self.assertEqual((fingers, count), (3, 3))
            self.assertEqual(sorted(params(words)["m"] for words in devices(merged)), ["1", "1", "1"])

    def test_garbled_or_empty_netlists_fail(self):
        for body in ("X0 a g b sky130_fd_pr__nfet_01v8 w=5 l=1\n",
                     "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=x ps=4 w=5 l=1\n",
                     "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 w=5 l=1\n",
                     "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1 m=2\n",
                     "C0 a vss 1e-15\n"):
            with self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.merge(HEADER + body + FOOTER)


if __name__ == "__main__":
    unittest.main()
