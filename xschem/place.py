#!/usr/bin/env python3
"""Types out an xschem schematic and symbol from a cell's device list.

xschem/devices/CELL.spice is the hand-written source: one .subckt with kit devices, estimated
wire loads and instances of other cells, each device under a short comment on its size. This
script places every device on a grid with a net label on each pin, puts the comment beside it,
and writes xschem/CELL.sch and xschem/CELL.sym. xschem then netlists the .sch for simulation.
"""
import os
import re
import shutil
import sys
from pathlib import Path

KIT_SYMBOLS = "sky130_fd_pr"
# xschem's own device symbols, beside its binary (bin/../share/xschem)
SHARE = Path(shutil.which("xschem") or "/usr/local/bin/xschem").resolve().parent.parent / "share/xschem/xschem_library/devices"
HERE = Path(__file__).resolve().parent

PITCH_X = 520
PITCH_Y = 180
PER_COLUMN = 6

MOS_ATTRIBUTES = (
    "mult=1 "
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" "
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)


def symbol_pins(path):
    """Pin names and centres of a symbol, in the order xschem lists them."""
    pins = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            pins.append((m.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def parse(text):
    """Returns the cell name, ports, pin directions and devices with their comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    name, ports, info, devices, title = None, [], {}, [], ""
    comment = []
    for line in lines:
        stripped = line.strip()
        if not stripped:
            comment = []
            devices.append(None)
            continue
        if stripped.startswith("*.PININFO"):
            for item in stripped.split()[1:]:
                pin, direction = item.split(":")
                info[pin] = direction
            continue
        if stripped.startswith("*"):
            comment.append(stripped.lstrip("*").strip())
            continue
        words = stripped.split()
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
            title = " ".join(comment)
            comment = []
            continue
        if head == ".ends":
            break
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        devices.append({"name": words[0], "nodes": nodes, "params": params, "comment": " ".join(comment)})
        comment = []
    return name, ports, info, devices, title


def element(device):
    """The symbol, its attribute string and the nets on its pins, in symbol order."""
    name = device["name"]
    nodes = device["nodes"]
    params = {k.lower(): v for k, v in device["params"].items()}
    if name[0] in "Xx":
        model = nodes[-1]
        nets = nodes[:-1]
        if model.startswith("sky130_fd_pr__"):
            short = model[len("sky130_fd_pr__"):]
            symbol = f"{KIT_SYMBOLS}/{short}.sym"
            if "fet" in short:
                attrs = (f"name={name[1:]} L={params['l']} W={params['w']} nf={params.get('nf', 1)} "
                         f"{MOS_ATTRIBUTES} model={short} spiceprefix=X")
            elif short.startswith("cap_mim"):
                attrs = (f"name={name[1:]} model={short} W={params['w']} L={params['l']} "
                         f"MF={params.get('mf', 1)} spiceprefix=X")
            elif short.startswith("res_"):
                width = f" W={params['w']}" if "w" in params else ""
                attrs = f"name={name[1:]}{width} L={params['l']} model={short} spiceprefix=X mult=1"
                # kit resistor symbols list their pins as M, P, B
                nets = [nets[1], nets[0], nets[2]]
            else:
                raise SystemExit(f"{name}: no symbol rule for {model}")
            return symbol, attrs, nets
        return f"{model}.sym", f"name={name}", nets
    if name[0] in "Cc":
        return "capa.sym", f"name={name} m=1 value={nodes[2]}", nodes[:2]
    raise SystemExit(f"{name}: element kind not placed by this script")


def pin_file(symbol):
    if symbol.startswith(KIT_SYMBOLS + "/"):
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
        return root / "libs.tech/xschem" / symbol
    if (HERE / symbol).exists():
        return HERE / symbol
    return SHARE / symbol


def label(x, y, net, index, right):
    flip = "0 1" if right else "0 0"
    return f"C {{lab_pin.sym}} {x:g} {y:g} {flip} {{name=l{index} sig_type=std_logic lab={net}}}"


def schematic(name, ports, info, devices, title, source):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: {title}}} -40 -320 0 0 0.5 0.5 {{}}")
    out.append(f"T {{generated by xschem/place.py from {source}; edit that file, not this one}} "
               f"-40 -260 0 0 0.3 0.3 {{}}")
    for i, port in enumerate(ports):
        kind = {"I": "ipin", "O": "opin"}.get(info.get(port, "B"), "iopin")
        out.append(f"C {{{kind}.sym}} -40 {20 * i - 200} 0 0 {{name=p{i + 1} lab={port}}}")
    labels = 0
    column, row = 1, 0
    for device in devices:
        if device is None:
            if row:
                row += 0.5
            continue
        if row >= PER_COLUMN:
            column, row = column + 1, 0
        x = column * PITCH_X
        y = int(row * PITCH_Y)
        symbol, attrs, nets = element(device)
        pins = symbol_pins(pin_file(symbol))
        if len(pins) != len(nets):
            raise SystemExit(f"{device['name']}: {len(nets)} nets for {len(pins)} pins of {symbol}")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        for (_, px, py), net in zip(pins, nets):
            labels += 1
            out.append(label(x + px, y + py, net, labels, px > 0))
        if device["comment"]:
            out.append(f"T {{{device['comment']}}} {x + 90} {y - 10} 0 0 0.25 0.25 {{}}")
        row += 1
    return "\n".join(out) + "\n"


def symbol(name, ports, info):
    left = [p for p in ports if info.get(p, "B") == "I"]
    right = [p for p in ports if p not in left]
    height = 20 * max(len(left), len(right), 1) + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    out.append(f"L 4 -60 -20 60 -20 {{}}")
    out.append(f"L 4 -60 {height - 20} 60 {height - 20} {{}}")
    out.append(f"L 4 -60 -20 -60 {height - 20} {{}}")
    out.append(f"L 4 60 -20 60 {height - 20} {{}}")
    places = {}
    for i, p in enumerate(left):
        places[p] = (-80, 20 * i, "in")
    for i, p in enumerate(right):
        places[p] = (80, 20 * i, "out" if info.get(p) == "O" else "inout")
    for p in ports:
        x, y, direction = places[p]
        out.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={p} dir={direction}}}")
        edge = -60 if x < 0 else 60
        out.append(f"L 4 {min(x, edge)} {y} {max(x, edge)} {y} {{}}")
        if x < 0:
            out.append(f"T {{{p}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"T {{{p}}} 55 {y - 6} 0 1 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -30 {height - 15} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} -30 -40 0 0 0.25 0.25 {{}}")
    return "\n".join(out) + "\n"


def main():
    for source in sys.argv[1:]:
        source = Path(source)
        name, ports, info, devices, title = parse(source.read_text())
        (HERE / f"{name}.sym").write_text(symbol(name, ports, info))
        relative = f"xschem/devices/{source.name}"
        (HERE / f"{name}.sch").write_text(schematic(name, ports, info, devices, title, relative))


if __name__ == "__main__":
    main()
