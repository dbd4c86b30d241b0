import sys; from pathlib import Path; sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import *

s = Sheet("phases")
N, P = "nfet_01v8", "pfet_01v8"
R = 300                       # rail offset of the gate rows


def rails(y_vdd, y_vss, x1, x2):
    s.wire((x1, y_vdd), (x2, y_vdd))
    s.lab((x1, y_vdd), "vdd")
    s.wire((x1, y_vss), (x2, y_vss))
    s.lab((x1, y_vss), "vss")


def inv(X, Y, p, n, rh=R, mirror=False, entry="left"):
    """Inverter with its gate bus at X-60 and output node at X; returns (input point, output point)."""
    sg = -1 if mirror else 1
    if not mirror:
        mp = s.mos(P, p[0], X - 20, Y - 90, p[1], p[2], body="vdd")
        mn = s.mos(N, n[0], X - 20, Y + 90, n[1], n[2], body="vss")
    else:
        mp = s.mos(P, p[0], X - 20, Y + 90, p[1], p[2], o=VFLIP, body="vdd")
        mn = s.mos(N, n[0], X - 20, Y - 90, n[1], n[2], o=VFLIP, body="vss")
    s.wire(mp.s, (X, Y - sg * rh))
    s.wire(mn.s, (X, Y + sg * rh))
    s.wire(mp.d, (X, Y), mn.d)
    if entry == "left":
        s.wire(mp.g, (X - 60, mp.g[1]), (X - 60, Y), (X - 60, mn.g[1]), mn.g)
        return (X - 60, Y), (X, Y)
    s.wire(mp.g, (X - 60, mp.g[1]), (X - 60, mn.g[1]), mn.g)
    return (X - 60, mp.g[1]), (X, Y)


def nand(X, Y, ps, ns):
    """Parallel pull-ups left to right, series pull-downs from the output down; input k drives ps[k], ns[k].
    Returns each input's top and bottom bus corners, the output point and the series nodes."""
    n = len(ps)
    cols = [X - 160 * (n - 1 - k) for k in range(n)]
    tops, bots, mids = [], [], []
    for k, (name, w, l) in enumerate(ps):
        m = s.mos(P, name, cols[k] - 20, Y - 160, w, l, body="vdd")
        s.wire(m.s, (cols[k], Y - R))
        s.wire(m.d, (cols[k], Y - 100))
        s.wire(m.g, (cols[k] - 60, Y - 160))
    s.wire(*[(c, Y - 100) for c in cols])
    prev = (X, Y - 100)
    for k, (name, w, l) in enumerate(ns):
        m = s.mos(N, name, X - 20, Y + 60 + 80 * k, w, l, body="vss")
        if k == 0:
            s.wire(prev, (X, Y), m.d)
        else:
            s.wire(prev, m.d)
            mids.append(((X, (prev[1] + m.d[1]) / 2)))
        prev = m.s
        s.wire(m.g, (cols[k] - 60, m.g[1]))
        tops.append((cols[k] - 60, Y - 160))
        bots.append((cols[k] - 60, m.g[1]))
    s.wire(prev, (X, Y + R))
    return tops, bots, (X, Y), mids


def nor(X, Y, ps, ns, splits=()):
    """Series pull-ups from vdd down to the output, parallel pull-downs; input k drives ps[k], ns[k].
    splits: (k, y) points where input k's bus is entered from the side."""
    n = len(ps)
    cols = [X - 160 * (n - 1 - k) for k in range(n)]
    tops, bots, mids = [], [], []
    prev = None
    for k, (name, w, l) in enumerate(ps):
        m = s.mos(P, name, X - 20, Y - 60 - 80 * (n - 1 - k), w, l, body="vdd")
        if k == 0:
            s.wire(m.s, (X, Y - R))
        else:
            s.wire(prev, m.s)
            mids.append((X, (prev[1] + m.s[1]) / 2))
        prev = m.d
        s.wire(m.g, (cols[k] - 60, m.g[1]))
        tops.append((cols[k] - 60, m.g[1]))
    s.wire(prev, (X, Y), (X, Y + 100))
    for k, (name, w, l) in enumerate(ns):
        m = s.mos(N, name, cols[k] - 20, Y + 160, w, l, body="vss")
        s.wire(m.s, (cols[k], Y + R))
        s.wire(m.d, (cols[k], Y + 100))
        s.wire(m.g, (cols[k] - 60, Y + 160))
        bots.append((cols[k] - 60, Y + 160))
    s.wire(*[(c, Y + 100) for c in cols])
    return tops, bots, (X, Y), mids


def bus(top, bot, *taps):
    s.wire(top, *sorted(taps, key=lambda p: p[1]), bot)


def label_at(pt, net, length=40):
    end = (pt[0] - length, pt[1])
    s.wire(end, pt)
    s.lab(end, net)


# ---- row 1: run gate and run latch -------------------------------------------------------------
Y1 = 0
rails(Y1 - R, Y1 + R, -140, 3200)
s.text(-100, Y1 - 350, "init inverter, minimum size", 0.25, 8)
i_init, o_initb = inv(0, Y1, ("M120", 0.84, 0.15), ("M119", 0.42, 0.15), entry="left")
label_at(i_init, "init")

s.text(180, Y1 - 370, "run gate: rst_n low or init high stops\nsampling whatever the logic drives", 0.25, 8)
tops, bots, o_runb, mids = nand(620, Y1, [("M124", 0.84, 0.15), ("M125", 0.84, 0.15), ("M126", 0.84, 0.15)],
                                [("M121", 1.26, 0.15), ("M122", 1.26, 0.15), ("M123", 1.26, 0.15)])
for k in range(3):
    bus(tops[k], bots[k])
s.tag(mids[0], "ga")
s.tag(mids[1], "gb")
label_at(bots[0], "run")
label_at(bots[1], "rst_n")
s.wire(o_initb, (120, Y1), (120, bots[2][1]), bots[2])
s.tag((70, Y1), "initb")

s.text(780, Y1 - 350, "gated run, minimum size", 0.25, 8)
i_rung, o_rung = inv(900, Y1, ("M2", 0.84, 0.15), ("M1", 0.42, 0.15))
s.wire(o_runb, (760, Y1), i_rung)
s.tag((700, Y1), "runb")

s.text(1080, Y1 - 350, "run latch open in phi1, minimum", 0.25, 8)
t_sb, b_sb, o_sb, m_sb = nand(1320, Y1, [("M5", 0.84, 0.15), ("M6", 0.84, 0.15)], [("M3", 0.84, 0.15), ("M4", 0.84, 0.15)])
bus(t_sb[0], b_sb[0]); bus(t_sb[1], b_sb[1])
s.tag(m_sb[0], "sbn")
s.wire(o_rung, (1000, Y1), (1000, b_sb[0][1]), b_sb[0])
s.tag((950, Y1), "rung")
label_at(b_sb[1], "phi1")

t_rb, b_rb, o_rb, m_rb = nand(1760, Y1, [("M9", 0.84, 0.15), ("M10", 0.84, 0.15)], [("M7", 0.84, 0.15), ("M8", 0.84, 0.15)])
bus(t_rb[0], b_rb[0]); bus(t_rb[1], b_rb[1])
s.tag(m_rb[0], "rbn")
s.wire((760, Y1), (760, Y1 - 220), (t_rb[0][0], Y1 - 220), t_rb[0])
label_at(b_rb[1], "phi1")

t_q, b_q, o_q, m_q = nand(2200, Y1, [("M13", 0.84, 0.15), ("M14", 0.84, 0.15)], [("M11", 0.84, 0.15), ("M12", 0.84, 0.15)])
bus(t_q[0], b_q[0]); bus(t_q[1], b_q[1])
s.tag(m_q[0], "qn")
s.wire(o_sb, (1400, Y1), (1400, 230), (b_q[0][0], 230), b_q[0])
s.tag((1360, Y1), "sb")

t_qb, b_qb, o_qb, m_qb = nand(2640, Y1, [("M17", 0.84, 0.15), ("M18", 0.84, 0.15)], [("M15", 0.84, 0.15), ("M16", 0.84, 0.15)])
bus(t_qb[0], b_qb[0]); bus(t_qb[1], b_qb[1])
s.tag(m_qb[0], "qbn")
s.wire(o_rb, (1860, Y1), (1860, Y1 - 240), (t_qb[0][0], Y1 - 240), t_qb[0])
s.tag((1810, Y1), "rb")
s.wire(o_q, (2300, Y1), (2300, b_qb[1][1]), b_qb[1])
s.wire(o_qb, (2760, Y1), (2760, 270), (2760, 380))
s.wire((2760, 270), (b_q[1][0], 270), b_q[1])
s.tag((2700, Y1), "qb")

s.text(2900, Y1 - 350, "preset driver, about 50 fF load", 0.25, 8)
i_pre, o_pre = inv(3000, Y1, ("M20", 2, 0.15), ("M19", 1, 0.15), entry="top")
s.wire((2300, Y1), (2300, Y1 - 260), (i_pre[0], Y1 - 260), i_pre)
s.tag((2250, Y1), "q")
s.wire(o_pre, (3150, Y1))
s.pin("opin", (3150, Y1), "preset")

# ---- row 2: sampling request, delay line, edge gates -------------------------------------------
Y2 = 760
rails(Y2 - R, Y2 + R, -140, 3720)
s.text(-80, Y2 - 350, "sampling request, series pull-up doubled", 0.25, 8)
t_n1, b_n1, o_n1, m_n1 = nor(200, Y2, [("M21", 2, 0.15), ("M22", 2, 0.15)], [("M23", 0.84, 0.15), ("M24", 0.84, 0.15)])
s.tag(m_n1[0], "n1p")
bus(t_n1[0], b_n1[0])
bus(t_n1[1], b_n1[1], (t_n1[1][0], Y2))
label_at(t_n1[0], "phi1")
s.wire((2760, 380), (-420, 380), (-420, Y2), (t_n1[1][0], Y2))

s.text(380, Y2 - 350, "waits for p2 low", 0.25, 8)
t_a, b_a, o_a, m_a = nor(620, Y2, [("M25", 2, 0.15), ("M26", 2, 0.15)], [("M28", 0.84, 0.15), ("M27", 0.84, 0.15)])
s.tag(m_a[0], "ap")
bus(t_a[0], b_a[0])
bus(t_a[1], b_a[1], (t_a[1][0], Y2))
label_at(t_a[0], "p2")
s.wire(o_n1, (300, Y2), (t_a[1][0], Y2))
s.tag((250, Y2), "n1")

s.text(840, Y2 - 350, "delay line, 0.5 ns a stage", 0.25, 8)
chain = [("d1", ("M30", 0.84, 1), ("M29", 0.42, 1)), ("dm", ("M32", 0.84, 1), ("M31", 0.42, 1)),
         ("d3", ("M34", 0.84, 1), ("M33", 0.42, 1)), ("dd", ("M36", 0.84, 1), ("M35", 0.42, 1))]
prev = o_a
outs = {}
for k, (net, p, n) in enumerate(chain):
    i, o = inv(900 + 250 * k, Y2, p, n)
    s.wire(prev, i) if k else s.wire(prev, (700, Y2), (740, Y2), i)
    outs[net] = o
    prev = o

for net in ("d1", "d3"):
    s.tag((outs[net][0] + 80, Y2), net)

s.text(1860, Y2 - 350, "p1d late fall, series pull-up doubled", 0.25, 8)
t_dx, b_dx, o_dx, m_dx = nor(2100, Y2, [("M37", 2, 0.15), ("M38", 2, 0.15)], [("M39", 0.84, 0.15), ("M40", 0.84, 0.15)])
s.tag(m_dx[0], "dxp")
bus(t_dx[0], b_dx[0])
bus(t_dx[1], b_dx[1], (t_dx[1][0], Y2))
s.wire(outs["dd"], (t_dx[1][0], Y2))
s.tag((outs["dd"][0] + 80, Y2), "dd")

s.text(2310, Y2 - 350, "p1 fall from mid-line tap", 0.25, 8)
t_tx, b_tx, o_tx, m_tx = nor(2550, Y2, [("M41", 2, 0.15), ("M42", 2, 0.15)], [("M43", 0.84, 0.15), ("M44", 0.84, 0.15)])
s.tag(m_tx[0], "txp")
bus(t_tx[0], b_tx[0])
bus(t_tx[1], b_tx[1])
dm_tap = (outs["dm"][0] + 110, Y2)
s.wire(dm_tap, (dm_tap[0], Y2 + 230), (b_tx[1][0], Y2 + 230), b_tx[1])
s.tag((outs["dm"][0] + 50, Y2), "dm")

# a: to the delay line, both edge gates and the p1e driver
s.wire((740, Y2), (740, Y2 - 240), (t_dx[0][0], Y2 - 240), t_dx[0])
s.wire((t_dx[0][0], Y2 - 240), (t_tx[0][0], Y2 - 240), t_tx[0])
s.tag((680, Y2), "a")

s.text(2740, Y2 - 350, "p2 waits for p1 outputs", 0.25, 8)
t_t, b_t, o_t, m_t = nor(3140, Y2, [("M45", 2, 0.15), ("M46", 2, 0.15), ("M47", 2, 0.15)],
                         [("M48", 0.42, 0.15), ("M49", 0.42, 0.15), ("M50", 0.42, 0.15)])
s.tag(m_t[0], "tp1")
s.tag(m_t[1], "tp2")
for k, net in enumerate(("p1e", "p1d", "p1")):
    bus(t_t[k], b_t[k])
    label_at(t_t[k], net)
t_c, b_c, o_c, m_c = nand(3600, Y2, [("M53", 0.84, 0.15), ("M54", 0.84, 0.15)], [("M51", 0.84, 0.15), ("M52", 0.84, 0.15)])
s.tag(m_c[0], "cn")
bus(t_c[0], b_c[0]); bus(t_c[1], b_c[1])
label_at(b_c[0], "phi2")
s.wire(o_t, (3240, Y2), (3240, b_c[1][1]), b_c[1])
s.tag((3190, Y2), "t")

# ---- rows 3 to 6: the four phase drivers ------------------------------------------------------
LANES = {"a": 1120, "dx": 1160, "tx": 1200, "c": 1240}
MARGIN = {"a": -260, "dx": -300, "tx": -340, "c": -380}
s.wire((700, Y2), (700, LANES["a"]))
s.wire(o_dx, (2200, Y2), (2200, LANES["dx"]))
s.tag((2150, Y2), "dx")
s.wire(o_tx, (2650, Y2), (2650, LANES["tx"]))
s.tag((2600, Y2), "tx")
s.wire(o_c, (3700, Y2), (3700, LANES["c"]))
s.tag((3650, Y2), "c")
SOURCES = {"a": 700, "dx": 2200, "tx": 2650, "c": 3700}

GROUPS = [
    ("a", "e", "p1e split, TG matches inverter", "output pair, top-plate switches, 20 fF",
     dict(u1=(("M56", 0.84, 0.15), ("M55", 0.42, 0.15)), tg=(("M57", 0.42, 0.15), ("M58", 0.84, 0.15)),
          u2=(("M60", 1, 0.15), ("M59", 0.42, 0.15)), v2=(("M62", 1, 0.15), ("M61", 0.42, 0.15)),
          xu=(("M66", 0.42, 0.3), ("M65", 0.42, 0.3)), xv=(("M64", 0.42, 0.3), ("M63", 0.42, 0.3)),
          ou=(("M68", 2, 0.15), ("M67", 0.84, 0.15)), ov=(("M70", 2, 0.15), ("M69", 0.84, 0.15))),
     ("p1e", "p1e_b")),
    ("dx", "d", "p1d split, TG matches inverter", "output pair, bootstrapped switches, 0.2 pF",
     dict(u1=(("M72", 0.84, 0.15), ("M71", 0.42, 0.15)), tg=(("M73", 0.42, 0.15), ("M74", 0.84, 0.15)),
          u2=(("M76", 2.5, 0.15), ("M75", 1, 0.15)), v2=(("M78", 2.5, 0.15), ("M77", 1, 0.15)),
          xu=(("M82", 0.42, 0.3), ("M81", 0.42, 0.3)), xv=(("M80", 0.42, 0.3), ("M79", 0.42, 0.3)),
          ou=(("M84", 10, 0.15, 2), ("M83", 4, 0.15, 2)), ov=(("M86", 10, 0.15, 2), ("M85", 4, 0.15, 2))),
     ("p1d_b", "p1d")),
    ("tx", "s", "p1 split, TG matches inverter", "output pair, 50 fF loads",
     dict(u1=(("M88", 0.84, 0.15), ("M87", 0.42, 0.15)), tg=(("M89", 0.42, 0.15), ("M90", 0.84, 0.15)),
          u2=(("M92", 1, 0.15), ("M91", 0.42, 0.15)), v2=(("M94", 1, 0.15), ("M93", 0.42, 0.15)),
          xu=(("M98", 0.42, 0.3), ("M97", 0.42, 0.3)), xv=(("M96", 0.42, 0.3), ("M95", 0.42, 0.3)),
          ou=(("M100", 3, 0.15), ("M99", 1.26, 0.15)), ov=(("M102", 3, 0.15), ("M101", 1.26, 0.15))),
     ("p1_b", "p1")),
    ("c", "h", "p2 split, TG matches inverter", "output pair, flip switches, 0.2 pF",
     dict(u1=(("M104", 0.84, 0.15), ("M103", 0.42, 0.15)), tg=(("M105", 0.42, 0.15), ("M106", 0.84, 0.15)),
          u2=(("M108", 2.5, 0.15), ("M107", 1, 0.15)), v2=(("M110", 2.5, 0.15), ("M109", 1, 0.15)),
          xu=(("M114", 0.42, 0.3), ("M113", 0.42, 0.3)), xv=(("M112", 0.42, 0.3), ("M111", 0.42, 0.3)),
          ou=(("M116", 10, 0.15, 2), ("M115", 4, 0.15, 2)), ov=(("M118", 10, 0.15, 2), ("M117", 4, 0.15, 2))),
     ("p2_b", "p2")),
]


def inv2(X, Y, pair, mirror=False, entry="left"):
    p, n = pair
    return inv_nf(X, Y, p, n, mirror, entry)


def inv_nf(X, Y, p, n, mirror, entry):
    sg = -1 if mirror else 1
    o_p, o_n = (VFLIP, VFLIP) if mirror else (UP, UP)
    mp = s.mos(P, p[0], X - 20, Y - sg * 90, p[1], p[2], p[3] if len(p) > 3 else 1, o=o_p, body="vdd")
    mn = s.mos(N, n[0], X - 20, Y + sg * 90, n[1], n[2], n[3] if len(n) > 3 else 1, o=o_n, body="vss")
    s.wire(mp.s, (X, Y - sg * 150))
    s.wire(mn.s, (X, Y + sg * 150))
    s.wire(mp.d, (X, Y), mn.d)
    s.wire(mp.g, (X - 60, mp.g[1]), (X - 60, Y), (X - 60, mn.g[1]), mn.g)
    return (X - 60, Y), (X, Y)


X0 = -100
for g, (src, pre, split_note, out_note, dev, outs_g) in enumerate(GROUPS):
    Yu = 1500 + 900 * g
    Yv = Yu + 420
    s.wire((X0 + 40, Yu - 150), (X0 + 1400, Yu - 150)); s.lab((X0 + 40, Yu - 150), "vdd")
    s.wire((X0 + 40, Yu + 150), (X0 + 1400, Yu + 150)); s.lab((X0 + 40, Yu + 150), "vss")
    s.wire((X0 + 40, Yu + 270), (X0 + 1400, Yu + 270)); s.lab((X0 + 40, Yu + 270), "vss")
    s.wire((X0 + 40, Yv + 150), (X0 + 1400, Yv + 150)); s.lab((X0 + 40, Yv + 150), "vdd")
    for x, text in ((X0 + 40, split_note), (X0 + 430, "predriver, fanout about 4"),
                    (X0 + 800, "weak cross-couple aligns both edges"), (X0 + 1180, out_note)):
        s.text(x, Yu - 200, text, 0.25, 8)

    # input from row 2 through the left margin
    ymid = Yu + 210
    s.wire((SOURCES[src], LANES[src]), (MARGIN[src], LANES[src]), (MARGIN[src], ymid), (X0 - 40, ymid))
    s.wire((X0 - 40, Yu), (X0 - 40, ymid), (X0 - 40, Yv + 50))

    # split: inverter above, always-on transmission gate below
    i_u1, o_u = inv2(X0 + 160, Yu, dev["u1"])
    s.wire((X0 - 40, Yu), i_u1)
    tn, tp = dev["tg"]
    mtn = s.mos(N, tn[0], X0 + 80, Yv, tn[1], tn[2], body="vss")
    mtp = s.mos(P, tp[0], X0 + 280, Yv, tp[1], tp[2], o=ROT180, body="vdd")
    s.wire(mtn.d, (X0 + 100, Yv - 50), (X0 + 260, Yv - 50), mtp.d)
    s.wire(mtn.s, (X0 + 100, Yv + 50), (X0 + 260, Yv + 50), mtp.s)
    s.wire((X0 - 40, Yv + 50), (X0 + 100, Yv + 50))
    s.lab_out(mtn.g, "vdd", 20, "left")
    s.lab_out(mtp.g, "vss", 20, "right")

    # predrivers
    i_u2, o_m = inv2(X0 + 500, Yu, dev["u2"])
    i_v2, o_mb = inv2(X0 + 500, Yv, dev["v2"], mirror=True)
    s.wire(o_u, i_u2)
    s.wire((X0 + 260, Yv - 50), (X0 + 380, Yv - 50), (X0 + 380, Yv), i_v2)
    s.tag((X0 + 300, Yu), f"{pre}_u")
    s.tag((X0 + 320, Yv - 50), f"{pre}_v")

    # cross-couple: m drives the upper one, mb the lower one
    i_xu, o_xu = inv2(X0 + 900, Yu, dev["xu"])
    i_xv, o_xv = inv2(X0 + 900, Yv, dev["xv"], mirror=True)
    s.wire(o_m, (X0 + 650, Yu), i_xu)
    s.wire(o_mb, (X0 + 700, Yv), i_xv)
    i_ou, o_ou = inv2(X0 + 1300, Yu, dev["ou"])
    i_ov, o_ov = inv2(X0 + 1300, Yv, dev["ov"], mirror=True)
    s.wire(o_xu, (X0 + 1100, Yu), i_ou)
    s.wire(o_xv, (X0 + 1050, Yv), i_ov)
    s.wire((X0 + 650, Yu), (X0 + 650, Yu + 190), (X0 + 1050, Yu + 190), (X0 + 1050, Yv))
    s.wire((X0 + 700, Yv), (X0 + 700, Yu + 230), (X0 + 1100, Yu + 230), (X0 + 1100, Yu))
    s.tag((X0 + 580, Yu), f"{pre}_m")
    s.tag((X0 + 580, Yv), f"{pre}_mb")

    # outputs
    s.wire(o_ou, (X0 + 1500, Yu))
    s.pin("opin", (X0 + 1500, Yu), outs_g[0])
    s.wire(o_ov, (X0 + 1500, Yv))
    s.pin("opin", (X0 + 1500, Yv), outs_g[1])

s.text(-440, -700, "Phase drivers with interlocked hold phase", 0.6)
ports = ref_ports("phases")
for i, net in enumerate(("phi1", "phi2", "run", "init", "rst_n")):
    s.pin("ipin", (-340, -620 + 20 * i), net)
for i, net in enumerate(("vdd", "vss")):
    s.pin("iopin", (-240, -620 + 20 * i), net)

s.write(ref_order("phases"), ports)
