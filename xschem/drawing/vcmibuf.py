import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import *

s = Sheet("vcmibuf")
s.text(-200, -1040, "Input common-mode reference: pair replica under a tail replica, buffered", 0.6)
VDD, VSS = -760, 0
s.wire((-120, VDD), (1660, VDD))
s.lab((-120, VDD), "vdd")
s.wire((-120, VSS), (1660, VSS))
s.lab((-120, VSS), "vss")
N, P = "nfet_01v8", "pfet_01v8"

# divider, lower node on each unit's P pin
XL = 100
rs = []
nodes = ["vss", "r1", "r2", "r3", "r4", "r5", "r6", "rref", "r8", "vdd"]
for k in range(9):
    yc = -80 - 80 * k
    r = s.res(f"R{k + 1}", XL, yc, 100, rot=2, flip=1)
    rs.append(r)
    s.wire(r.b, (XL - 60, yc))
s.wire(rs[0].p, (XL, VSS))
s.wire(rs[-1].m, (XL, VDD))
for k in range(8):
    s.wire(rs[k].m, rs[k + 1].p)
    if nodes[k + 1] != "rref":
        s.tag((XL, (rs[k].m[1] + rs[k + 1].p[1]) / 2), nodes[k + 1])
s.wire((XL - 60, -720), *[(XL - 60, -80 - 80 * k) for k in range(7, -1, -1)], (XL - 60, VSS))
s.text(XL - 100, -820, "like 100 kOhm units, tail headroom 2/9 vdd", 0.25, 8)
RREF = (rs[6].m[1] + rs[7].p[1]) / 2

# error amplifier
m6 = s.mos("pfet_01v8_lvt", "M6", 470, -600, 8, 1, o=MIRROR, body="vdd")
m7 = s.mos("pfet_01v8_lvt", "M7", 630, -600, 8, 1, body="vdd", note="lvt loads keep pair in saturation", dx=120, dy=-10)
s.wire(m6.s, (450, VDD))
s.wire(m7.s, (650, VDD))
s.wire(m6.g, (550, -600), m7.g)
s.wire((550, -600), (550, -530), (450, -530))
m4 = s.mos(N, "M4", 430, -400, 5, 4, body="vss")
m3 = s.mos(N, "M3", 670, -400, 5, 4, o=MIRROR, body="vss",
           note="error pair holds cs at rref; cs and cs_in are joined by the parent,\nso that a loop bench can open the loop between them.\n"
                "Long pair, strong inversion: half the weak-inversion gm keeps the loop's\nunity gain well below the follower's pole with 18 pF on vcmi",
           dx=-250, dy=-540)
s.wire(m6.d, (450, -530), m4.d)
s.tag((450, -480), "d1")
s.wire(m7.d, (650, -500), m3.d)
s.wire((XL, RREF), (300, RREF), (300, -400), m4.g)
s.tag((200, RREF), "rref")
s.wire(m3.g, (740, -400))
s.pin("ipin", (740, -400), "cs_in", flip=True)
m5 = s.mos(N, "M5", 530, -240, 14, 7, body="vss", note="one sink finger, 7.5 uA tail", dx=40, dy=60)
s.wire(m4.s, (450, -320), (550, -320), (650, -320))
s.wire(m3.s, (650, -320))
s.wire(m5.d, (550, -320))
s.tag((500, -320), "ta")
s.wire(m5.s, (550, VSS))
s.lab_out(m5.g, "iref", 20, "left")

# dominant pole and follower
c1 = s.mim("C1", 880, -260, 30, 30, note="dominant pole, about 1.8 pF", dx=-100, dy=90)
s.wire(c1.c1, (880, VSS))
m8 = s.mos(N, "M8", 1080, -300, 60, 0.5, 6, body="vss", note="weak-inversion follower,\n1/gm 1.2k", dx=100, dy=-10)
s.wire((650, -500), (880, -500), (960, -500), (960, -300), m8.g)
s.wire(c1.c0, (880, -500))
s.tag((760, -500), "o1")
s.wire(m8.d, (1100, VDD))

# tail and pair replica under vdd, sink below vcmi
m1 = s.mos(P, "M1", 1380, -620, 15, 6, body="vdd", note="tail replica, one tail finger", dx=180, dy=-10)
s.wire(m1.s, (1400, VDD))
s.lab_out(m1.g, "vbp", 20, "left")
m2 = s.mos(P, "M2", 1420, -440, 248, 0.5, 62, o=MIRROR, note="pair replica diode, 15 nA/um", dx=140, dy=-10)
s.wire(m1.d, (1400, -520), m2.s)
s.wire(m2.b, m2.s)
s.wire((1400, -520), (1660, -520))
s.pin("opin", (1660, -520), "cs")
s.wire(m2.g, (1480, -440), (1480, -380), (1400, -380))
m9 = s.mos(N, "M9", 1380, -120, 70, 7, 5, body="vss", note="five sink fingers, 37.5 uA", dx=120, dy=-10)
s.wire(m2.d, (1400, -380), (1400, -200), m9.d)
s.wire(m9.s, (1400, VSS))
s.lab_out(m9.g, "iref", 20, "left")
s.wire(m8.s, (1100, -200), (1400, -200), (1660, -200))
s.pin("opin", (1660, -200), "vcmi")

s.pin("ipin", (-100, -900), "iref")
s.pin("ipin", (-100, -880), "vbp")
s.pin("iopin", (0, -900), "vdd")
s.pin("iopin", (0, -880), "vss")

s.write(ref_order("vcmibuf"), ref_ports("vcmibuf"))
