import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import *

s = Sheet("cmfb")
s.text(-100, -640, "Switched-capacitor common-mode feedback", 0.6)
LVT = "nfet_01v8_lvt"
SPINE = 1100          # cmfb node
VCMO = 400            # vcmo spine

for sign in (1, -1):
    top = sign > 0
    Y = lambda y: -sign * y            # y measured upwards from the centre line
    O = (lambda o: o) if top else vmirror
    out = "outp" if top else "outn"
    ra, rb = ("rap", "rbp") if top else ("ran", "rbn")
    n = (lambda a, b: a if top else b)

    # output line and its sense capacitor to cmfb
    s.pin("ipin", (-100, Y(400)), out)
    cc = s.mim(n("Cc1", "Cc2"), SPINE, Y(370), 12, 12, *O((2, 1)),
               note=n("sense capacitors Cc, 0.3 pF each", None), dx=110, dy=-10)
    # preset to vcmo
    i1 = s.mos(LVT, n("I1", "I2"), 80, Y(230), 4, 0.35, 2, o=O(UP), body="vss",
               note=n("power-up preset, overrides the OTA", None), dx=-160, dy=-90)
    s.wire(i1.d, (100, Y(400)))
    s.wire(i1.s, (100, 0))
    s.lab_out(i1.g, "init", 20, "left")

    # p1: Cr across the output and cmfb
    s1 = s.mos(LVT, n("S1", "S2"), 300, Y(220), 1, 0.35, o=O(H_DL_GT), body="vss",
               note=n("p1 shares Cr with Cc", None), dx=-40, dy=-95)
    s.lab_out(s1.g, "p1", 20, "up" if top else "down")
    s.wire((-100, Y(400)), (100, Y(400)), (270, Y(400)), (SPINE, Y(400)))
    s.wire((270, Y(400)), s1.d)
    cr = s.mim(n("Cr1", "Cr2"), 680, Y(200), 12, 12, rot=1,
               note=n("refresh capacitors Cr, equal to Cc:\nwhat charge the switches leave each period\nmoves the output common mode by its ratio to Cr", None),
               dx=-235, dy=95)
    s3 = s.mos(LVT, n("S3", "S4"), 1040, Y(220), 1, 0.35, o=O(H_SL_GT), body="vss")
    s.lab_out(s3.g, "p1", 20, "up" if top else "down")
    s.wire(s3.d, (SPINE, Y(200)))

    # p2: Cr to the references
    s5 = s.mos(LVT, n("S5", "S6"), 380, Y(140), 1, 0.35, o=O(VFLIP), body="vss",
               note=n("p2 recharges Cr to references", None), dx=-330, dy=60)
    s.lab_out(s5.g, "p2", 20, "left")
    s.wire(s5.s, (400, Y(200)))
    s.wire(s5.d, (400, 0))
    s7 = s.mos(LVT, n("S7", "S8"), 760, Y(140), 1, 0.35, o=O(VFLIP), body="vss")
    s.lab_out(s7.g, "p2", 20, "left")
    s.wire(s7.s, (780, Y(200)))
    s.lab_out(s7.d, "vbcm", 20, "down" if top else "up")

    # half-size dummies, drain and source both on their node
    d2 = s.mos(LVT, n("D2", "D3"), 480, Y(260), 0.5, 0.35, o=O(UP), body="vss",
               note=n("half-size dummies keep Cr charge exact", None), dx=-20, dy=-95)
    s.lab_out(d2.g, "p2_b", 20, "left")
    s.wire(d2.s, (500, Y(200)))
    s.wire(d2.d, (500, Y(310)), (600, Y(310)), (600, Y(200)))
    d4 = s.mos(LVT, n("D4", "D5"), 840, Y(260), 0.5, 0.35, o=O(UP), body="vss")
    s.lab_out(d4.g, "p2_b", 20, "left")
    s.wire(d4.s, (860, Y(200)))
    s.wire(d4.d, (860, Y(310)), (960, Y(310)), (960, Y(200)))

    s.wire(s1.s, (400, Y(200)), (500, Y(200)), (600, Y(200)), cr.c1)
    s.wire(cr.c0, (780, Y(200)), (860, Y(200)), (960, Y(200)), s3.s)
    s.tag((440, Y(200)), ra)
    s.tag((820, Y(200)), rb)

    s.wire(cc.c0, (SPINE, Y(200)), (SPINE, 0))

# vcmo
s.pin("ipin", (-100, 0), "vcmo")
s.wire((-100, 0), (100, 0), (400, 0))

# cmfb output, its preset and the p1 dummy
s.wire((SPINE, 0), (1200, 0), (1300, 0), (1390, 0), (1500, 0))
s.pin("opin", (1500, 0), "cmfb")
i3 = s.mos(LVT, "I3", 1180, 60, 4, 0.35, 2, body="vss")
s.wire(i3.d, (1200, 0))
s.lab_out(i3.s, "vbcm", 20, "down")
s.lab_out(i3.g, "init", 20, "left")
d1 = s.mos(LVT, "D1", 1280, -60, 1, 0.35, o=UP, body="vss", note="dummy takes both switches' cmfb charge",
           dx=-20, dy=-90)
s.wire(d1.s, (1300, 0))
s.wire(d1.d, (1300, -110), (1390, -110), (1390, 0))
s.lab_out(d1.g, "p1_b", 20, "left")

for i, net in enumerate(("vbcm", "p1", "p1_b", "p2", "p2_b", "init")):
    s.pin("ipin", (-60, -560 + 20 * i), net)
for i, net in enumerate(("vdd", "vss")):
    s.pin("iopin", (40, -560 + 20 * i), net)

s.write(ref_order("cmfb"), ref_ports("cmfb"))
