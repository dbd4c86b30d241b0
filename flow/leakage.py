#!/usr/bin/env python3
"""Leakage of the routed sequencer, summed cell by cell from Liberty files."""
import re
import sys
from collections import Counter

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0",
            "supply1"}

# fill and tap cells hold no transistors, and the kit's Liberty does not list them
NO_DEVICES = re.compile(r"__(fill|tapvpwrvgnd)_\d+$")

UNITS = {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6, "W": 1e9}


def read(path):
    with open(path) as handle:
        return handle.read()


def instances(path):
    """Cell name to instance count, from a flat gate-level Verilog netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", read(path), flags=re.S)
    if not re.search(r"^\s*module\s+\w+", text, re.M):
        raise ValueError(f"{path}: no module")
    found = re.findall(r"^\s*([A-Za-z_]\w*)\s+(?:\\\S+|[A-Za-z_]\w*)\s*\(", text, re.M)
    cells = Counter(name for name in found if name not in KEYWORDS)
    if not cells:
        raise ValueError(f"{path}: no cell instances")
    return cells


def number(pattern, text, path):
    match = re.search(pattern + r"\s*:\s*\"?([-+0-9.eE]+)\"?\s*;", text)
    if not match:
        raise ValueError(f"{path}: no {pattern}")
    return float(match.group(1))


def liberty(path):
    """The library's name, supply, temperature and each cell's leakage in nW, as the library's
    own cell figure and as its worst state."""
    text = read(path)
    name = re.search(r"^\s*library\s*\(\s*\"?([\w.]+)\"?\s*\)", text, re.M)
    unit = re.search(r"leakage_power_unit\s*:\s*\"(\d+)\s*(pW|nW|uW|mW|W)\"\s*;", text)
    if not name or not unit:
        raise ValueError(f"{path}: no library name or leakage_power_unit")
    scale = float(unit.group(1)) * UNITS[unit.group(2)]
    cells = {}
    starts = list(re.finditer(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", text))
    for k, start in enumerate(starts):
        block = text[start.end():starts[k + 1].start() if k + 1 < len(starts) else len(text)]
        total = re.search(r"cell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;", block)
        if not total:
            continue
        states = [float(value) for value in re.findall(
            r"leakage_power\s*\(\s*\)\s*\{[^}]*?\bvalue\s*:\s*\"?([-+0-9.eE]+)\"?\s*;", block)]
        cell = float(total.group(1)) * scale
        worst = max(states) * scale if states else cell
        cells[start.group(1)] = (cell, max(worst, cell))
    if not cells:
        raise ValueError(f"{path}: no cell with a cell_leakage_power")
    return {"name": name.group(1), "voltage": number("nom_voltage", text, path),
            "temperature": number("nom_temperature", text, path), "cells": cells}


def leakage(netlist, library):
    """Summed leakage of a netlist's cells in nW, the library's figure and the worst state, and
    the current in uA at the library's supply."""
    total = worst = 0.0
    for cell, count in sorted(netlist.items()):
        if cell in library["cells"]:
            total += count * library["cells"][cell][0]
            worst += count * library["cells"][cell][1]
        elif not NO_DEVICES.search(cell):
            raise ValueError(f"{library['name']}: no leakage for {cell}")
    return {"nw": total, "worst_state_nw": worst, "ua": total / library["voltage"] * 1e-3}


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: leakage.py NETLIST LIBERTY...")
    try:
        netlist = instances(arguments[0])
        libraries = [liberty(path) for path in arguments[1:]]
        results = [(library, leakage(netlist, library)) for library in libraries]
    except (OSError, ValueError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cells = {sum(netlist.values())}")
    for library, values in results:
        corner = library["name"].split("__")[-1]
        print(f"# {corner}: {library['voltage']:.2f} V, {library['temperature']:.0f} C")
        for name, value in values.items():
            print(f"leakage_{corner}_{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
