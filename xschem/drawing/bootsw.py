import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import *

s = Sheet("bootsw")
s.text(-220, -900, "Constant-VGS bootstrapped nfet switch, en high = on", 0.6)
N, P = "nfet_01v8", "pfet_01v8"
VDD = -660
s.wire((-200, VDD), (1200, VDD))
s.lab((-200, VDD), "vdd")
TOP, PG, BOT, GX = -480, -300, -150, 500

# boost capacitor between top and bot
c1 = s.mim("C1", 0, -450, 15.66, 15.66, note="0.5 pF, 15x the gate node", dx=-230, dy=-10)
s.tag((250, TOP), "top")

# precharge of the top plate, its well on top
m4 = s.mos(P, "M4", 720, -560, 1, 0.5, o=ROT180, note="precharge, long L: hot leakage", dx=80, dy=-10)
s.wire(m4.d, (700, VDD))
s.wire(m4.b, m4.s)
s.wire(m4.s, (700, TOP))

# top plate onto the switch gate
m5 = s.mos(P, "M5", 480, -420, 2, 0.15, note="2 um, gate up in 1 ns", dx=90, dy=-40)
s.wire(m5.b, m5.s)
s.wire(m5.s, (500, TOP))
s.wire(c1.c0, (500, TOP), (700, TOP))

# pgate: pulled up by en low, pulled to bot by en and by the gate
m8 = s.mos(P, "M8", 140, -380, 1, 0.5, body="vdd",
           note="beats M7 at turn-off; L 0.5 keeps\nhot leakage off the switched node", dx=-130, dy=-190)
s.lab_out(m8.s, "vdd", 20, "up")
s.lab_out(m8.g, "en", 20, "left")
m6 = s.mos(N, "M6", 140, -220, 0.5, 0.15, body="vss", note="small, starts pgate pull-down", dx=-300, dy=-10)
s.lab_out(m6.g, "en", 20, "left")
m7 = s.mos(N, "M7", 400, -220, 0.42, 1, o=MIRROR, body="vss", note="weak, pgate to bot, yields at turn-off",
           dx=-280, dy=95)
s.wire(m8.d, (160, PG), m6.d)
s.wire(m7.d, (380, PG))
s.wire(m5.g, (440, -420), (440, PG))
s.wire((160, PG), (270, PG), (380, PG), (440, PG))
s.tag((270, PG), "pgate")

# bottom plate: reset to vss, charged from the input, and its drivers' sources
m3 = s.mos(N, "M3", 20, -60, 2, 0.15, o=MIRROR, body="vss", note="2 um, fast bottom reset", dx=-240, dy=30)
s.lab_out(m3.g, "en_b", 20, "right")
s.lab_out(m3.s, "vss", 20, "down")
m2 = s.mos(N, "M2", 320, -40, 1, 0.15, o=MIRROR, body="vss", note="small, charges boost bottom only", dx=-170, dy=90)
cwb = s.capa("Cwbot", -140, -120, "10f", note="estimated wiring and plate loads", dx=-190, dy=-90)
s.lab_out(cwb.m, "vss", 20, "down")
s.wire(c1.c1, (0, BOT), m3.d)
s.wire(cwb.p, (0, BOT))
s.wire(m6.s, (160, BOT))
s.wire(m7.s, (380, BOT))
s.wire(m2.d, (300, BOT))
s.wire((0, BOT), (160, BOT), (300, BOT), (380, BOT))
s.tag((80, BOT), "bot")

# the switch gate
s.wire(m5.d, (GX, -340), (GX, -220), (GX, -100), (GX, -40), (GX, 60))
s.wire(m4.g, (780, -560), (780, -340), (GX, -340))
s.wire((780, -340), (900, -340))
s.wire(m7.g, (GX, -220))
s.wire(m2.g, (GX, -40))
cwg = s.capa("Cwgate", 620, -70, "3f")
s.wire((GX, -100), cwg.p)
s.lab_out(cwg.m, "vss", 20, "down")
s.tag((640, -340), "gate")

# gate pull-down, cascoded against the boosted gate
m9 = s.mos(N, "M9", 880, -220, 1, 0.15, body="vss", note="cascode, keeps vin + vdd off M10", dx=-340, dy=-70)
s.wire((900, -340), m9.d)
s.lab_out(m9.g, "vdd", 20, "left")
m10 = s.mos(N, "M10", 880, -100, 1, 0.5, body="vss", note="long L: hot leakage off gate", dx=-40, dy=70)
s.lab_out(m10.g, "en_b", 20, "left")
s.lab_out(m10.s, "vss", 20, "down")
m11 = s.mos(N, "M11", 1120, -190, 0.42, 0.15, o=MIRROR, body="vss", note="minimum, holds mid near vdd", dx=60, dy=30)
s.wire(m11.d, (1100, VDD))
s.lab_out(m11.g, "en", 20, "right")
s.wire(m9.s, (900, -160), m10.d)
s.wire(m11.s, (900, -160))
s.tag((1000, -160), "mid")

# main switch
m1 = s.mos(N, "M1", GX, 80, 6, 0.15, 2, o=H_SL_GT, body="vss", note="W 6: about 150 Ohm at tt", dx=40, dy=40)
s.pin("iopin", (-200, 100), "in", flip=True)
s.wire((-200, 100), (300, 100), m1.s)
s.wire(m2.s, (300, 100))
s.wire(m1.d, (1200, 100))
s.pin("iopin", (1200, 100), "out")

s.pin("ipin", (-160, -820), "en")
s.pin("ipin", (-160, -800), "en_b")
s.pin("iopin", (-60, -820), "vdd")
s.pin("iopin", (-60, -800), "vss")

s.write(ref_order("bootsw"), ref_ports("bootsw"))
