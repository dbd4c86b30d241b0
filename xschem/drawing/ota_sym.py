import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from symbol import box
box("ota", [
    ("inp", "in", "l", -40), ("inn", "in", "l", 40),
    ("outp", "out", "r", 40), ("outn", "out", "r", -40),
    ("cmfb", "in", "b", 40),
    ("vbp", "in", "t", -40), ("vbpc", "in", "t", 0), ("vbn", "in", "t", 40), ("vbnc", "in", "t", 80),
    ("vdd", "inout", "t", -80), ("vss", "inout", "b", -80),
], -100, -100, 100, 100, glyph=[
    "L 4 -40 -50 -40 50 {}", "L 4 -40 -50 40 0 {}", "L 4 -40 50 40 0 {}",
    "T {+} -35 -32 0 0 0.25 0.25 {}", "T {-} -35 12 0 0 0.25 0.25 {}",
])
