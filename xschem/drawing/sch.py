"""Drawing helper that typed out the first drawing of each leaf schematic.

Places kit symbols with xschem's own rotation rule, reports pin points, draws wires. The
instance order and ports come from the cell's netlist at commit 1a9fb41 (the retired device
lists), in the folder named by $REFERENCE, so that the first netlist matched it line for line.
The .sch files are the sources since: make never runs these scripts.
"""
import os
import re
import shutil
from pathlib import Path

RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
KIT = RC
DEV = Path(shutil.which("xschem") or "/usr/local/bin/xschem").resolve().parent.parent / "share/xschem/xschem_library/devices"
REFERENCE = Path(os.environ.get("REFERENCE", "build/reference"))
HERE = Path(__file__).resolve().parent.parent

MOS_EXTRA = """mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


def sym_file(sym):
    for base in (HERE, KIT, DEV):
        p = base / sym
        if p.exists():
            return p
    raise SystemExit(f"no symbol {sym}")


_pins = {}


def sym_pins(sym):
    if sym not in _pins:
        pins = {}
        for line in sym_file(sym).read_text().splitlines():
            m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
            if m:
                x1, y1, x2, y2 = map(float, m.groups()[:4])
                pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
        _pins[sym] = pins
    return _pins[sym]


def rotate(px, py, rot, flip):
    if flip:
        px = -px
    if rot == 0:
        return px, py
    if rot == 1:
        return -py, px
    if rot == 2:
        return -px, -py
    return py, -px


def g(v):
    v = round(v, 4)
    return str(int(v)) if v == int(v) else f"{v:g}"


class Inst:
    def __init__(self, sym, x, y, rot, flip, attrs, order):
        self.sym, self.x, self.y, self.rot, self.flip = sym, x, y, rot, flip
        self.attrs = attrs
        self.order = order

    def __getattr__(self, pin):
        pins = sym_pins(self.sym)
        key = pin if pin in pins else pin.upper() if pin.upper() in pins else None
        if key is None:
            raise AttributeError(pin)
        px, py = pins[key]
        dx, dy = rotate(px, py, self.rot, self.flip)
        return (round(self.x + dx, 4), round(self.y + dy, 4))

    def line(self):
        return f"C {{{self.sym}}} {g(self.x)} {g(self.y)} {self.rot} {int(self.flip)} {{{self.attrs}}}"


# orientations
UP = (0, 0)          # as drawn in the kit: nmos drain on top, pmos source on top, gate left
MIRROR = (0, 1)      # gate on the right
VFLIP = (2, 1)       # upside down, gate left
ROT180 = (2, 0)      # upside down, gate right


class Sheet:
    def __init__(self, name):
        self.name = name
        self.devices = []
        self.others = []
        self.wires = []
        self.texts = []
        self.pins = []
        self.labels = 0

    # devices
    def mos(self, model, name, x, y, W, L, nf=1, o=UP, body=None, note=None, dx=None, dy=None):
        """body names a supply for the three-pin symbol; without it the body is a pin to wire."""
        if body:
            kind = model.replace("fet_", "fet3_")
            attrs = f"name={name}\nL={L}\nW={W}\nbody={body}\nnf={nf}\n{MOS_EXTRA}\nmodel={model}\nspiceprefix=X\n"
        else:
            kind = model
            attrs = f"name={name}\nL={L}\nW={W}\nnf={nf}\n{MOS_EXTRA}\nmodel={model}\nspiceprefix=X\n"
        inst = Inst(f"sky130_fd_pr/{kind}.sym", x, y, o[0], o[1], attrs, name)
        self.devices.append(inst)
        if note:
            self.note(inst, note, dx, dy)
        return inst

    def mim(self, name, x, y, W, L, rot=0, flip=0, note=None, dx=None, dy=None):
        attrs = f"name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X"
        inst = Inst("sky130_fd_pr/cap_mim_m3_1.sym", x, y, rot, flip, attrs, name)
        self.devices.append(inst)
        if note:
            self.note(inst, note, dx, dy)
        return inst

    def res(self, name, x, y, L, model="res_high_po_0p35", rot=0, flip=0, note=None, dx=None, dy=None):
        attrs = f"name={name}\nL={L}\nmodel={model}\nspiceprefix=X\nmult=1"
        inst = Inst(f"sky130_fd_pr/{model}.sym", x, y, rot, flip, attrs, name)
        self.devices.append(inst)
        if note:
            self.note(inst, note, dx, dy)
        return inst

    def capa(self, name, x, y, value, rot=0, flip=0, note=None, dx=None, dy=None):
        inst = Inst("capa.sym", x, y, rot, flip, f"name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"ceramic capacitor\"", name)
        self.devices.append(inst)
        if note:
            self.note(inst, note, dx, dy)
        return inst

    def sub(self, cell, name, x, y, rot=0, flip=0):
        inst = Inst(f"{cell}.sym", x, y, rot, flip, f"name={name}", name)
        self.devices.append(inst)
        return inst

    # connectivity
    def wire(self, *pts):
        for a, b in zip(pts, pts[1:]):
            if a == b:
                continue
            if a[0] != b[0] and a[1] != b[1]:
                raise SystemExit(f"{self.name}: diagonal wire {a} {b}")
            self.wires.append((a, b))

    def lab(self, pt, net, right=False, rot=None):
        self.labels += 1
        r, f = (0, 1) if right else (0, 0)
        if rot is not None:
            r, f = rot
        self.others.append(f"C {{lab_pin.sym}} {g(pt[0])} {g(pt[1])} {r} {f} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def lab_out(self, pt, net, length=20, side="right"):
        """A short stub and a label, away from the pin."""
        x, y = pt
        if side == "right":
            end = (x + length, y)
        elif side == "left":
            end = (x - length, y)
        elif side == "up":
            end = (x, y - length)
        else:
            end = (x, y + length)
        self.wire(pt, end)
        self.lab(end, net, right=(side != "left"))
        return end

    def tag(self, pt, net):
        """Names a wired internal node with a tag on its wire, once a node."""
        if net in getattr(self, "named", set()):
            raise SystemExit(f"{self.name}: {net} named twice")
        self.named = getattr(self, "named", set()) | {net}
        self.labels += 1
        self.others.append(f"C {{lab_wire.sym}} {g(pt[0])} {g(pt[1])} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, kind, pt, net, flip=False):
        self.pins.append((kind, pt, net, flip))

    def text(self, x, y, s, size=0.3, layer=None):
        extra = f"layer={layer}" if layer is not None else ""
        self.texts.append(f"T {{{s}}} {g(x)} {g(y)} 0 0 {size} {size} {{{extra}}}")

    def note(self, inst, s, dx=None, dy=None):
        if dx is None:
            left = (inst.rot, inst.flip) in ((0, 1), (2, 0))
            dx = 100 if not left else -100 - 6 * len(s)
        if dy is None:
            dy = -45
        self.texts.append(f"T {{{s}}} {g(inst.x + dx)} {g(inst.y + dy)} 0 0 0.25 0.25 {{layer=8}}")

    def validate(self):
        """Overlapping wires and pins lying inside a wire are refused: draw junctions at endpoints."""
        segs = [tuple(sorted(w)) for w in self.wires]
        for i, (a, b) in enumerate(segs):
            for c, d in segs[i + 1:]:
                if a[0] == b[0] == c[0] == d[0]:
                    lo, hi = max(a[1], c[1]), min(b[1], d[1])
                    if hi > lo:
                        raise SystemExit(f"{self.name}: overlapping wires {a}-{b} and {c}-{d}")
                if a[1] == b[1] == c[1] == d[1]:
                    lo, hi = max(a[0], c[0]), min(b[0], d[0])
                    if hi > lo:
                        raise SystemExit(f"{self.name}: overlapping wires {a}-{b} and {c}-{d}")
        points = []
        for d in self.devices:
            for pin in sym_pins(d.sym):
                points.append((getattr(d, pin), f"{d.order}.{pin}"))
        for a, b in segs:
            for (x, y), what in points:
                inside = (a[0] == b[0] == x and a[1] < y < b[1]) or (a[1] == b[1] == y and a[0] < x < b[0])
                if inside:
                    raise SystemExit(f"{self.name}: wire {a}-{b} passes over pin {what}")

    def write(self, order, pin_order, title=None):
        self.validate()
        out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        for t in self.texts:
            out.append(t)
        title = re.match(r"T \{.*?\} (\S+) (\S+)", self.texts[0])
        out.append(f"T {{first drawn by xschem/drawing/{self.name}.py; this schematic is the source}} "
                   f"{title.group(1)} {float(title.group(2)) + 50:g} 0 0 0.25 0.25 {{layer=8}}")
        for a, b in self.wires:
            out.append(f"N {g(a[0])} {g(a[1])} {g(b[0])} {g(b[1])} {{}}")
        pins = sorted(self.pins, key=lambda p: pin_order.index(p[2]))
        for i, (kind, pt, net, flip) in enumerate(pins):
            out.append(f"C {{{kind}.sym}} {g(pt[0])} {g(pt[1])} 0 {int(flip)} {{name=p{i + 1} lab={net}}}")
        names = [d.order for d in self.devices]
        missing = set(order) ^ set(names)
        if missing:
            raise SystemExit(f"{self.name}: devices differ from the list: {sorted(missing)}")
        for name in order:
            out.append(next(d for d in self.devices if d.order == name).line())
        out.extend(self.others)
        path = HERE / f"{self.name}.sch"
        path.write_text("\n".join(out) + "\n")
        # let xschem write the file in its own form
        import subprocess
        subprocess.run(["xschem", "-q", "--no_x", "--rcfile", str(RC / "xschemrc"),
                        "--tcl", "set undo_type memory", "--command",
                        f"xschem saveas {path} schematic; exit", str(path)],
                       cwd=HERE, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, check=True, timeout=60)


def ref_order(cell):
    """Instance names in the order of the netlist made at 1a9fb41."""
    names = []
    for line in (REFERENCE / f"{cell}.spice").read_text().splitlines():
        if line.startswith(".ends"):
            break
        if line and line[0] in "XC" and not line.startswith("*"):
            n = line.split()[0]
            names.append(n[1:] if "sky130_fd_pr__" in line else n)
    return names


def ref_ports(cell):
    for line in (REFERENCE / f"{cell}.spice").read_text().splitlines():
        if line.startswith(".subckt"):
            return line.split()[2:]


def vmirror(o):
    """Orientation mirrored top to bottom."""
    r, f = o
    for r2 in range(4):
        for f2 in (0, 1):
            if all(rotate(px, py, r2, f2) == (lambda q: (q[0], -q[1]))(rotate(px, py, r, f))
                   for px, py in ((1, 2), (3, -5))):
                return (r2, f2)


def hmirror(o):
    """Orientation mirrored left to right."""
    r, f = o
    for r2 in range(4):
        for f2 in (0, 1):
            if all(rotate(px, py, r2, f2) == (lambda q: (-q[0], q[1]))(rotate(px, py, r, f))
                   for px, py in ((1, 2), (3, -5))):
                return (r2, f2)


# horizontal MOS: which end the drain is on, and the gate side
H_DL_GT = (3, 1)
H_DL_GB = (3, 0)
H_SL_GT = (1, 0)
H_SL_GB = (1, 1)
