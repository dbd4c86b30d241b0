import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import *

s = Sheet("sampler")
s.text(-300, -760, "Bottom-plate sampler: Cs, top-plate switches, output short", 0.6)

for sign, y0 in ((1, -200), (-1, 200)):
    side = "p" if sign > 0 else "n"
    o_v = UP if sign > 0 else VFLIP
    ybus = y0 - sign * 60
    # sampling capacitors: bottom plates on the input, top plates (first pin) on the OTA side
    caps = []
    names = ["C1", "C2", "C3", "C4"] if sign > 0 else ["C5", "C6", "C7", "C8"]
    for i, name in enumerate(names):
        caps.append(s.mim(name, 180 * i, y0 - sign * 30, 27.24, 27.24, *((0, 0) if sign > 0 else (2, 1))))
    s.wire(*[c.c1 for c in caps])
    s.wire(*[c.c0 for c in caps])
    if sign > 0:
        s.text(-20, ybus - 90, "6 pF: four 1.5 pF units", 0.25, 8)
    bp = (-300, y0)
    s.pin("iopin", bp, f"bp_{side}", flip=True)
    cw = s.capa(f"Cwbp{side}", -160, y0 + sign * 30, "75f", *((0, 0) if sign > 0 else (2, 1)))
    s.wire(bp, cw.p, caps[0].c1)
    cx = s.capa(f"Cwx{side}", 680, ybus + sign * 30, "10f", *((0, 0) if sign > 0 else (2, 1)))
    for c in (cw, cx):
        s.wire(c.m, (c.m[0], c.m[1] + sign * 20))
        s.lab((c.m[0], c.m[1] + sign * 20), "vss", right=True)
    if sign > 0:
        s.text(-320, y0 + 110, "estimated plate and wiring loads", 0.25, 8)
    # top-plate switch to vcmi
    m = s.mos("nfet_01v8", "M1" if sign > 0 else "M2", 800, ybus - sign * 60, 1, 0.15, o=o_v, body="vss",
              note="1 um: small charge, low leakage" if sign > 0 else None)
    s.lab_out(m.g, "p1e", 20, "left")
    s.lab_out(m.d, "vcmi", 20, "up" if sign > 0 else "down")
    s.wire(m.s, (m.s[0], ybus))
    s.wire(caps[-1].c0, cx.p, (m.s[0], ybus), (900, ybus), (1000, ybus))
    s.pin("iopin", (1000, ybus), f"x{side}")

# top plates shorted
m3 = s.mos("nfet_01v8", "M3", 880, 0, 2, 0.15, body="vss", note="2 um, nf=1 keeps halves equal")
s.wire(m3.d, (m3.d[0], -260))
s.wire(m3.s, (m3.s[0], 260))
s.lab_out(m3.g, "p1e", 20, "left")

# output short
for y, net in ((-100, "outp"), (100, "outn")):
    s.pin("iopin", (1740, y), net)
m4 = s.mos("nfet_01v8_lvt", "M4", 1380, 0, 4, 0.35, body="vss", note="lvt gate conducts at 1.62 V", dx=-80, dy=-150)
m5 = s.mos("pfet_01v8_lvt", "M5", 1620, 0, 8, 0.35, o=ROT180, body="vdd")
s.wire(m4.d, (m4.d[0], -100), (m5.d[0], -100), (1740, -100))
s.wire(m4.s, (m4.s[0], 100), (m5.s[0], 100), (1740, 100))
s.wire(m5.d, (m5.d[0], -100))
s.wire(m5.s, (m5.s[0], 100))
s.lab_out(m4.g, "p1", 20, "left")
s.lab_out(m5.g, "p1_b", 20, "right")

# control and supply ports
for i, net in enumerate(("vcmi", "p1e", "p1e_b", "p1", "p1_b")):
    s.pin("ipin", (-260, -680 + 20 * i), net)
for i, net in enumerate(("vdd", "vss")):
    s.pin("iopin", (-160, -680 + 20 * i), net)

s.write(ref_order("sampler"), ref_ports("sampler"))
