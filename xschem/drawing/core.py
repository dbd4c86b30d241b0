import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import *

s = Sheet("core")
s.text(-340, -420, "OTA with its common-mode feedback", 0.6)
ota = s.sub("ota", "Xota", 0, 0)
cm = s.sub("cmfb", "Xcmfb", 500, 0)

# differential path
s.pin("ipin", (-300, -40), "inp")
s.wire((-300, -40), ota.inp)
s.pin("ipin", (-300, 40), "inn")
s.wire((-300, 40), ota.inn)
s.wire(ota.outn, (220, -40), cm.outn)
s.wire((220, -40), (220, -200))
s.pin("opin", (220, -200), "outn")
s.wire(ota.outp, (220, 40), cm.outp)
s.wire((220, 40), (220, 200))
s.pin("opin", (220, 200), "outp")

# the common-mode loop is closed outside the cell
s.wire(cm.cmfb, (760, 0))
s.pin("opin", (760, 0), "cmfb")
s.wire(ota.cmfb, (40, 260), (-300, 260))
s.pin("ipin", (-300, 260), "cmfb_in")
s.text(-300, 290, "cmfb and cmfb_in are joined in the assembly, so a bench can open the loop", 0.25, 8)

# biases and references
for i, (pin, net) in enumerate((("vbp", "vbp"), ("vbpc", "vbpc"), ("vbn", "vbn"), ("vbnc", "vbnc"))):
    p = getattr(ota, pin)
    y = -190 - 30 * i
    s.wire(p, (p[0], y), (-300, y))
    s.pin("ipin", (-300, y), net)
for pin, y in (("vbcm", -200), ("vcmo", -240)):
    p = getattr(cm, pin)
    s.wire(p, (p[0], y), (800, y))
    s.pin("ipin", (800, y), pin, flip=True)

# clocks
for i, pin in enumerate(("init", "p2_b", "p2", "p1_b", "p1")):
    p = getattr(cm, pin)
    y = 160 + 40 * i
    s.wire(p, (p[0], y), (800, y))
    s.pin("ipin", (800, y), pin, flip=True)

# supplies
s.lab_out(ota.vdd, "vdd", 20, "up")
s.lab_out(ota.vss, "vss", 20, "down")
s.lab_out(cm.vdd, "vdd", 20, "up")
s.lab_out(cm.vss, "vss", 20, "down")
s.pin("iopin", (-260, -360), "vdd")
s.pin("iopin", (-260, -340), "vss")

s.write(ref_order("core"), ref_ports("core"))
