import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from symbol import box
box("vcmibuf", [
    ("iref", "in", "l", -20), ("vbp", "in", "l", 20),
    ("vcmi", "out", "r", 0),
    ("cs", "out", "b", 40), ("cs_in", "in", "b", 0),
    ("vdd", "inout", "t", -60), ("vss", "inout", "b", -60),
], -100, -60, 100, 60)
