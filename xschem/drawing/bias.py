import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import *

s = Sheet("bias")
s.text(-500, -1100, "Wide-swing cascode bias and common-mode references", 0.6)
VDD, VSS = -800, 0
s.wire((-400, VDD), (4100, VDD))
s.lab((-400, VDD), "vdd")
s.wire((-400, VSS), (4100, VSS))
s.lab((-400, VSS), "vss")
N, P = "nfet_01v8", "pfet_01v8"
IREF = -400

# reference input: cascoded sink replica, its start-up path and the vbn filter
s.pin("ipin", (-400, IREF), "iref")
m2 = s.mos(N, "M2", 180, -300, 26.67, 3, 5, body="vss", note="cascode replica at 10 uA", dx=130, dy=-10)
s.lab_out(m2.g, "vbnc", 20, "left")
m1 = s.mos(N, "M1", 220, -140, 18.67, 7, 1, o=MIRROR, body="vss", note="sink replica, 10 uA", dx=90, dy=-10)
s.wire(m2.s, (200, -230), m1.d)
s.wire(m1.s, (200, VSS))
s.wire(m1.g, (280, -140), (280, IREF))
m40 = s.mos(N, "M40", -80, -300, 1, 2, 1, o=MIRROR, body="vss",
            note="iref path while vdd is low: the cascode is off until vbnc\nis up, the source then charges iref (1 kV in the bench).\nOff at bias: VGS 0.35 to 0.55 V, 1/64 of M1's W/L",
            dx=-320, dy=-300)
s.wire(m40.g, (-60, -350), (-100, -350))
s.wire(m40.d, (-100, -350), (-100, IREF))
s.wire(m40.s, (-100, -230), (200, -230))
s.tag((40, -230), "yn")
r1 = s.res("R1", 600, -300, 5, note="30 kOhm keeps the sinks' kicks off iref;\nno capacitor, so vbn settles in about 0.2 us\nbehind the sinks' 5 pF of gate",
           dx=-60, dy=150)
s.wire((-400, IREF), (-100, IREF), (200, IREF), (280, IREF), (600, IREF))
s.wire(m2.d, (200, IREF))
s.wire(r1.p, (600, IREF))
s.lab_out(r1.b, "vss", 20, "left")
s.wire(r1.m, (600, -220), (660, -220))
s.pin("opin", (660, -220), "vbn")

# vbp: cascoded source replica, diode through its cascode
X = 1000
m4 = s.mos(P, "M4", X + 20, -720, 30, 6, 3, o=MIRROR, body="vdd", note="source replica, three source fingers, 7.5 uA",
           dx=110, dy=-10)
m5 = s.mos(P, "M5", X - 20, -600, 25, 1, 5, note="cascode replica, well on source", dx=150, dy=-10)
m3 = s.mos(N, "M3", X - 20, -140, 14, 7, 1, body="vss", note="vbp branch sink, one sink finger", dx=120, dy=-10)
s.wire(m4.s, (X, VDD))
s.wire(m4.d, m5.s)
s.wire(m5.b, m5.s)
s.tag((X, -660), "pu")
s.lab_out(m5.g, "vbpc", 20, "left")
s.wire(m5.d, (X, -480), m3.d)
s.wire(m4.g, (X + 100, -720), (X + 100, -480), (X, -480))
s.wire(m3.s, (X, VSS))
s.lab_out(m3.g, "iref", 20, "left")
s.wire((X + 100, -480), (X + 100, -420), (X + 140, -420))
s.pin("opin", (X + 140, -420), "vbp")

# vbpc: triode source and cascode diode
X = 1600
m7 = s.mos(P, "M7", X + 20, -720, 16, 6, 1, o=MIRROR, body="vdd", note="triode, source VSD vdsat+0.08", dx=110, dy=-10)
m8 = s.mos(P, "M8", X + 20, -600, 25, 1, 5, o=MIRROR, note="cascode replica diode, well on source", dx=110, dy=-10)
m6 = s.mos(N, "M6", X - 20, -140, 14, 7, 1, body="vss", note="vbpc branch sink, one sink finger", dx=120, dy=-10)
s.wire(m7.s, (X, VDD))
s.wire(m7.d, m8.s)
s.wire(m8.b, m8.s)
s.tag((X, -660), "pw")
s.wire(m8.d, (X, -480), m6.d)
s.wire(m7.g, (X + 80, -720), (X + 80, -600), (X + 80, -480), (X, -480))
s.wire(m8.g, (X + 80, -600))
s.wire(m6.s, (X, VSS))
s.lab_out(m6.g, "iref", 20, "left")
s.wire((X + 80, -480), (X + 80, -420), (X + 120, -420))
s.pin("opin", (X + 120, -420), "vbpc")

# vbnc: cascoded source into a triode-stacked diode
X = 2200
m9 = s.mos(P, "M9", X - 20, -720, 30, 6, 3, body="vdd", note="vbnc branch source, cascoded, 7.5 uA", dx=150, dy=-10)
m10 = s.mos(P, "M10", X - 20, -600, 25, 1, 5)
m11 = s.mos(N, "M11", X + 20, -300, 20, 3, 4, o=MIRROR, body="vss", note="cascode replica diode, 7.5 uA", dx=110, dy=-10)
m12 = s.mos(N, "M12", X + 20, -140, 3.2, 7, 1, o=MIRROR, body="vss",
            note="triode, sink VDS vdsat+0.1: sink ro for gain,\nthe nmos cascode keeps 50 mV at outn 0.55 V", dx=110, dy=-20)
s.wire(m9.s, (X, VDD))
s.wire(m9.d, m10.s)
s.wire(m10.b, m10.s)
s.tag((X, -660), "nu")
s.lab_out(m9.g, "vbp", 20, "left")
s.lab_out(m10.g, "vbpc", 20, "left")
s.wire(m10.d, (X, -420), m11.d)
s.wire(m11.s, m12.d)
s.tag((X, -220), "zn")
s.wire(m12.s, (X, VSS))
s.wire(m12.g, (X + 80, -140), (X + 80, -300), (X + 80, -420), (X, -420))
s.wire(m11.g, (X + 80, -300))
s.wire((X + 80, -420), (X + 80, -480), (X + 120, -480))
s.pin("opin", (X + 120, -480), "vbnc")

# vbcm replica: pair unit folded into a cascoded sink, steered half diode-connected
XA, XB = 2900, 3200
s.text(XA - 100, -1000, "vbcm replica: a quarter of one OTA half in sampling, so vbcm is the cmfb level that\n"
       "balances the OTA with its outputs at vcmo, and the init preset lands where the CMFB settles", 0.25, 8)
m13 = s.mos(P, "M13", XA - 20, -720, 30, 6, 2, body="vdd")
m14 = s.mos(P, "M14", XA - 20, -600, 500, 0.5, 100, note="two tail fingers and one pair unit\nat the OTA's tail headroom",
            dx=-320, dy=-20)
s.wire(m13.s, (XA, VDD))
s.lab_out(m13.g, "vbp", 20, "left")
s.wire(m13.d, m14.s)
s.wire(m14.b, m14.s)
s.tag((XA, -660), "ct")
s.lab_out(m14.g, "vcmi", 20, "left")
m15 = s.mos(P, "M15", XB + 20, -720, 30, 6, 3, o=MIRROR, body="vdd", note="three source fingers and cascode,\nwell on source",
            dx=260, dy=-10)
m16 = s.mos(P, "M16", XB + 20, -600, 25, 1, 5, o=MIRROR)
s.wire(m15.s, (XB, VDD))
s.lab_out(m15.g, "vbp", 20, "right")
s.wire(m15.d, m16.s)
s.wire(m16.b, m16.s)
s.tag((XB, -660), "rs")
s.lab_out(m16.g, "vbpc", 20, "right")
m17 = s.mos(N, "M17", XB - 20, -380, 20, 3, 2, body="vss", note="nmos cascode, vbcm on its drain", dx=260, dy=-10)
s.lab_out(m17.g, "vbnc", 20, "left")
s.wire(m16.d, (XB, -500), m17.d)
m18 = s.mos(N, "M18", XA - 20, -140, 14, 7, 1, body="vss")
m19 = s.mos(N, "M19", XB + 20, -140, 14, 7, 1, o=MIRROR, body="vss", note="sink halves, the steered one\ndiode-connected through the cascode",
            dx=220, dy=-20)
s.wire(m14.d, (XA, -280), m18.d)
s.wire(m17.s, (XB, -280), m19.d)
s.wire((XA, -280), (XA + 150, -280), (XB, -280))
s.tag((XA + 150, -280), "rf")
s.lab_out(m18.g, "vbn", 20, "left")
s.wire(m18.s, (XA, VSS))
s.wire(m19.s, (XB, VSS))
s.wire(m19.g, (XB + 160, -140), (XB + 160, -500), (XB, -500))
s.wire((XB + 160, -500), (XB + 160, -540), (XB + 200, -540))
s.pin("opin", (XB + 200, -540), "vbcm")

# input common-mode reference, its loop closed here
buf = s.sub("vcmibuf", "Xvcmi", 3900, -380)
s.text(3760, -520, "input common-mode reference, loop closed here", 0.25, 8)
s.lab_out(buf.iref, "iref", 40, "left")
s.lab_out(buf.vbp, "vbp", 40, "left")
s.wire(buf.vdd, (buf.vdd[0], VDD))
s.wire(buf.vss, (buf.vss[0], VSS))
s.wire(buf.cs, (buf.cs[0], -260), (buf.cs_in[0], -260), buf.cs_in)
s.tag(((buf.cs[0] + buf.cs_in[0]) / 2, -260), "cs")
s.wire(buf.vcmi, (4100, -380))
s.pin("opin", (4100, -380), "vcmi")

for i, net in enumerate(("vdd", "vss")):
    s.pin("iopin", (-400, -1000 + 20 * i), net)

s.write(ref_order("bias"), ref_ports("bias"))
