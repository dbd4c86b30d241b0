#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one instance each.

Magic extracts every finger of a multi-finger device as a device of its own, so the drawn core
comes out with about 500 transistors where the schematic has 35, and the whole-circuit
transients run three times slower. Fingers with the same gate, bulk, model, W and L between the
same two nets (in either orientation) become one instance with m = mult = N, which keeps the
currents, the kit's mismatch scaling (1/sqrt(W L mult)) and the per-finger model bin. Drain and
source areas and perimeters are averaged over the fingers, oriented to the merged instance.
Capacitors and every other line pass through unchanged.
"""
import re
import sys
from collections import OrderedDict

GEOMETRY = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (5.44528k)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_device(line):
    """An extracted MOS line: name, drain, gate, source, bulk, model and its parameters."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise NetlistError(f"not a four-terminal device: {line}")
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"parameter without a value in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + GEOMETRY:
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    for key in params:
        if key in ("m", "mult", "nf"):
            raise NetlistError(f"already multiplied ({key}) in: {line}")
    name, drain, gate, source, bulk, model = words[:6]
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "params": params}


def merged_line(group):
    first = group[0]
    params = OrderedDict(first["params"])
    sums = dict.fromkeys(GEOMETRY, 0.0)
    for device in group:
        swapped = device["drain"] != first["drain"]
        for key in GEOMETRY:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
            sums[key] += number(device["params"][other])
    for key in GEOMETRY:
        params[key] = f"{sums[key] / len(group):.6g}"
    count = len(group)
    text = " ".join(f"{key}={value}" for key, value in params.items())
    return (f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
            f"{first['model']} {text} mult={count} m={count}")


def merge(text):
    lines, groups, order = [], OrderedDict(), []
    for line in text.splitlines():
        if re.match(r"^[Xx]\S*\s", line) and "fet" in line:
            device = parse_device(line)
            ends = tuple(sorted((device["drain"], device["source"])))
            key = (ends, device["gate"], device["bulk"], device["model"],
                   device["params"]["w"], device["params"]["l"])
            if key not in groups:
                groups[key] = []
                lines.append(key)
            groups[key].append(device)
        elif line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        else:
            lines.append(line)
    if not groups:
        raise NetlistError("no transistor found")
    out = [merged_line(groups[item]) if isinstance(item, tuple) else item for item in lines]
    return "\n".join(out) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        with open(sys.argv[1]) as handle:
            text = handle.read()
        merged, fingers, devices = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* merged from {sys.argv[1]} by layout/merge_fingers.py: {fingers} fingers, "
                     f"{devices} instances\n")
        handle.write(merged)
    print(f"{fingers} fingers merged into {devices} instances")


if __name__ == "__main__":
    main()
