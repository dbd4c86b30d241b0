import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import *

s = Sheet("ota")
s.text(-1000, -1000, "Folded-cascode OTA, pfet pair in weak inversion", 0.6)

VDD, VSS = -760, -60          # rails
XO = 900                      # outer columns
TAIL = -540                   # tail bus
FOLD = -340                   # folding nodes
GATE = -380                   # input gate buses
PAIR_Y = -440
CMFB = -220

s.wire((-XO - 60, VDD), (XO + 60, VDD))
s.lab((-XO - 60, VDD), "vdd")
s.wire((-XO - 60, VSS), (XO + 60, VSS))
s.lab((-XO - 60, VSS), "vss")

# tail
mt = s.mos("pfet_01v8", "MT", -20, -680, 240, 6, 16, body="vdd",
           note="tail at source density, 16 fingers of 15 um")
s.wire(mt.s, (0, VDD))
s.lab_out(mt.g, "vbp", 20, "left")
s.wire(mt.d, (0, TAIL))
s.tag((0, TAIL - 20), "tail")

units = {1: ["MP1a", "MP1b", "MP1c", "MP1d"], -1: ["MP2a", "MP2b", "MP2c", "MP2d"]}
for sign in (1, -1):
    left = sign > 0
    o = UP if left else MIRROR
    xs = [-sign * (640 - 140 * k) for k in range(4)]          # drain/source line of each unit
    fold = "fn" if left else "fp"
    # input pair units, wells on the tail
    gates = []
    for x, name in zip(xs, units[sign]):
        m = s.mos("pfet_01v8", name, x - sign * 20, PAIR_Y, 500, 0.5, 100, o=o)
        s.wire(m.b, m.s, (x, TAIL))
        s.wire(m.d, (x, FOLD))
        gates.append(m.g)
        s.wire(m.g, (m.g[0] - sign * 20, m.g[1]), (m.g[0] - sign * 20, GATE))
    gx = [g[0] - sign * 20 for g in gates]
    port = -sign * (XO - 140)
    s.wire((port, GATE), *[(x, GATE) for x in gx])
    s.pin("ipin", (port, GATE), "inp" if left else "inn", flip=not left)

    # outer column: source, cascode, output, nmos cascode, fold node, sinks
    xc = -sign * XO
    cx = xc - sign * 20
    ms = s.mos("pfet_01v8", "MS1" if left else "MS2", cx, -680, 120, 6, 12, o=o, body="vdd",
               note="sources VOV 0.2 at L 6: 720 um2 keeps their offset term, 10 um fingers" if not left else None,
               dx=160, dy=-5)
    s.wire(ms.s, (xc, VDD))
    s.lab_out(ms.g, "vbp", 20, "left" if left else "right")
    mc = s.mos("pfet_01v8", "MC1" if left else "MC2", cx, -580, 100, 1, 20, o=o,
               note="pmos cascodes VOV 0.1, own wells lift vbpc" if not left else None, dx=160, dy=-5)
    s.wire(ms.d, mc.s)
    s.tag((xc, (ms.d[1] + mc.s[1]) / 2), "sn" if left else "sp")
    s.wire(mc.b, mc.s)
    s.lab_out(mc.g, "vbpc", 20, "left" if left else "right")
    out = "outn" if left else "outp"
    mk = s.mos("nfet_01v8", "MK1" if left else "MK2", cx, -420, 80, 3, 8, o=o, body="vss",
               note="nmos cascodes, L 3 for edge gain; wider adds fold-node C and noise" if not left else None,
               dx=160, dy=-5)
    s.wire(mc.d, (xc, -500), mk.d)
    s.wire((xc, -500), (xc - sign * 160, -500))
    s.pin("opin", (xc - sign * 160, -500), out, flip=left)
    s.lab_out(mk.g, "vbnc", 20, "left" if left else "right")
    # fold node: cascode source, pair drains, both sink halves
    xb = xc + sign * 140
    s.wire(mk.s, (xc, FOLD))
    s.wire((xc, FOLD), (xb, FOLD), *[(x, FOLD) for x in xs])
    s.tag(((xc + xb) / 2, FOLD), fold)
    mna = s.mos("nfet_01v8", "MN1a" if left else "MN2a", cx, CMFB, 56, 7, 4, o=o, body="vss",
                note="sink halves on vbn, VOV 0.18, 14 um fingers" if not left else None, dx=160, dy=-5)
    s.wire((xc, FOLD), mna.d)
    s.wire(mna.s, (xc, VSS))
    s.lab_out(mna.g, "vbn", 20, "left" if left else "right")
    mnb = s.mos("nfet_01v8", "MN1b" if left else "MN2b", xb + sign * 20, CMFB, 56, 7, 4, o=MIRROR if left else UP,
                body="vss", note="sink halves steered by cmfb" if left else None, dx=60, dy=60)
    s.wire((xb, FOLD), mnb.d)
    s.wire(mnb.s, (xb, VSS))
    s.wire(mnb.g, (0, CMFB))

s.wire(*sorted([(-sign * (640 - 140 * k), TAIL) for sign in (1, -1) for k in range(4)] + [(0, TAIL)]))
s.wire((0, CMFB), (0, -160))
s.pin("ipin", (0, -160), "cmfb")
s.text(-560, -300, "pair: four 250 um2 units a side for an ABBA/BAAB quad, 5 um fingers", 0.25, 8)

for i, net in enumerate(("vbp", "vbpc", "vbn", "vbnc")):
    s.pin("ipin", (-960, -920 + 20 * i), net)
for i, net in enumerate(("vdd", "vss")):
    s.pin("iopin", (-860, -920 + 20 * i), net)

s.write(ref_order("ota"), ref_ports("ota"))
