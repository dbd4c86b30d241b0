import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from symbol import box
box("cmfb", [
    ("outp", "in", "l", 40), ("outn", "in", "l", -40),
    ("cmfb", "out", "r", 0),
    ("vcmo", "in", "t", -20), ("vbcm", "in", "t", 20),
    ("p1", "in", "b", -60), ("p1_b", "in", "b", -20), ("p2", "in", "b", 20), ("p2_b", "in", "b", 60),
    ("init", "in", "b", 100),
    ("vdd", "inout", "t", -100), ("vss", "inout", "b", -100),
], -120, -100, 120, 100)
