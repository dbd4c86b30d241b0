#!/usr/bin/env python3
"""Voltages across every MOS of the bootstrapped switches and the sampler, from the stress bench.

`stress.py saves FILE` writes the .save lines of every terminal node (make netlist runs it);
`stress.py` alone is the bench's post script and prints the figures."""
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
ASSEMBLY = os.path.join(ROOT, "netlist", "rawtrack.spice")
HARNESS = os.path.join(ROOT, "benches", "dut.inc")
CELL_NETLIST = os.path.join(ROOT, "build", "netlist", "{cell}.spice")
CELLS = ("bootsw", "sampler")
WAVE = "stress_wave.raw"

# SkyWater PDK documentation, Device Details, 1.8V NMOS FET: the 1.8 V models hold for |VDS| and
# |VGS| up to 1.95 V and VBS from +0.3 to -1.95 V (the PMOS mirrored). The supply reaches 1.98 V,
# so the bound at a corner is the larger of 1.95 V and its vdd.
KIT_LIMIT_V = 1.95
FORWARD_LIMIT_V = 0.3
LOW_VOLTAGE_MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$")
PASSIVE = re.compile(r"sky130_fd_pr__(cap_|res_)")
PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped, lower case."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation before any line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def instance(line):
    """Name, nodes and model or subcircuit of an X line (the last token before any key=value)."""
    tokens = line.split()
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            break
        plain.append(token)
    if not plain:
        raise ValueError(f"instance with no subcircuit: {line}")
    return tokens[0], plain[:-1], plain[-1]


def subcircuit(path, name):
    """Ports and body lines of subcircuit `name` in a netlist file."""
    ports, body, inside = None, [], False
    for line in logical_lines(path):
        tokens = line.split()
        if tokens[0] == ".subckt" and tokens[1] == name:
            ports, inside = tokens[2:], True
        elif tokens[0] == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise ValueError(f"{path}: no subcircuit {name}")


def cell_devices(path, cell):
    """MOS devices of a leaf cell as (name, n or p, {d, g, s, b: net}); anything else it holds
    must be a kit passive, so that no device is skipped unseen."""
    ports, body = subcircuit(path, cell)
    devices = []
    for line in body:
        if not line.startswith("x"):
            if line[0] in "rcl" or line.startswith(".param"):
                continue
            raise ValueError(f"{path}: {cell} holds a line the stress check cannot follow: {line}")
        name, nodes, model = instance(line)
        match = LOW_VOLTAGE_MOS.match(model)
        if match:
            if len(nodes) != 4:
                raise ValueError(f"{path}: {name} has {len(nodes)} terminals, not d g s b")
            devices.append((name, match.group(1), dict(zip("dgsb", nodes))))
        elif not PASSIVE.match(model):
            raise ValueError(f"{path}: {name} is a {model}, with no stress bound here")
    if not devices:
        raise ValueError(f"{path}: {cell} has no MOS device")
    return ports, devices


def harness_connections(harness_path, assembly_ports):
    """The assembly's ports mapped to the bench's nets, from the harness's Xdut line."""
    for line in logical_lines(harness_path):
        if line.startswith("xdut"):
            name, nodes, model = instance(line)
            if model != "rawtrack" or len(nodes) != len(assembly_ports):
                raise ValueError(f"{harness_path}: Xdut does not match the assembly's ports")
            return name, dict(zip(assembly_ports, nodes))
    raise ValueError(f"{harness_path}: no Xdut line")


def devices(assembly_path=ASSEMBLY, harness_path=HARNESS, cell_netlist=CELL_NETLIST, cells=CELLS):
    """Every MOS of every instance of `cells` in the assembly, as (path, n or p, {terminal: node})
    with the nodes named as ngspice names them in the bench."""
    assembly_ports, body = subcircuit(assembly_path, "rawtrack")
    top, outside = harness_connections(harness_path, assembly_ports)

    def assembly_node(net):
        return outside[net] if net in outside else f"{top}.{net}"

    found = []
    leaf = {}
    for line in body:
        if not line.startswith("x"):
            continue
        name, nodes, cell = instance(line)
        if cell not in cells:
            continue
        if cell not in leaf:
            leaf[cell] = cell_devices(cell_netlist.format(cell=cell), cell)
        ports, mos = leaf[cell]
        if len(nodes) != len(ports):
            raise ValueError(f"{assembly_path}: {name} has {len(nodes)} nodes for {len(ports)} ports")
        connection = dict(zip(ports, nodes))
        for device, kind, terminals in mos:
            named = {}
            for terminal, net in terminals.items():
                named[terminal] = (assembly_node(connection[net]) if net in connection
                                   else f"{top}.{name}.{net}")
            found.append((f"{top}.{name}.{device}", kind, named))
    missing = [cell for cell in cells if cell not in leaf]
    if missing:
        raise ValueError(f"{assembly_path}: no instance of {', '.join(missing)}")
    return found


def save_lines(mos):
    nodes = sorted({node for _, _, terminals in mos for node in terminals.values()} - {"0"})
    return [".save " + " ".join(f"v({node})" for node in nodes[i:i + 8]) for i in range(0, len(nodes), 8)]


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real plot, by lower-case name."""
    import numpy as np

    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[number + 1:] if row.startswith("\t")]
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')}, expected real")
    count = int(fields.get("No. Points", "0"))
    if len(names) != int(fields.get("No. Variables", "-1")) or count < 2:
        raise ValueError(f"{path}: garbled header")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * len(names):
        raise ValueError(f"{path}: {values.size} values for {count} points of {len(names)} vectors")
    table = values.reshape(count, len(names))
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): table[:, k] for k, name in enumerate(names)}


def worst_stress(vectors, mos):
    """Largest |VGS|, |VGD|, |VDS|, forward and reverse body bias over the record, each with its
    device, terminals and time. The source of the body bias is the lower diffusion of an nfet and
    the higher of a pfet, so either junction counts."""
    import numpy as np

    time = vectors["time"]
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    ground = np.zeros_like(time)

    def node(name):
        if name == "0":
            return ground
        if name not in vectors:
            raise ValueError(f"node {name} is not in the record")
        return vectors[name]

    worst = {}

    def offer(key, value, device, pair):
        k = int(np.argmax(value))
        if key not in worst or value[k] > worst[key][0]:
            worst[key] = (float(value[k]), device, pair, float(time[k]))

    table = []
    for device, kind, terminals in mos:
        v = {terminal: node(name) for terminal, name in terminals.items()}
        across = (0.0, "", 0.0)
        for first, second in PAIRS:
            magnitude = np.abs(v[first] - v[second])
            offer("across", magnitude, device, f"{first}-{second}")
            k = int(np.argmax(magnitude))
            if magnitude[k] > across[0]:
                across = (float(magnitude[k]), f"{first}-{second}", float(time[k]))
        if kind == "n":
            forward = v["b"] - np.minimum(v["d"], v["s"])
        else:
            forward = np.maximum(v["d"], v["s"]) - v["b"]
        offer("forward", forward, device, "b-s")
        offer("reverse", -forward, device, "b-s")
        table.append((device, *across, float(forward.max()), float(-forward.min())))
    return worst, table


def report(vectors, mos, vdd):
    bound = max(KIT_LIMIT_V, vdd)
    worst, table = worst_stress(vectors, mos)
    across, forward, reverse = worst["across"], worst["forward"], worst["reverse"]
    print(f"stress_pct = {100 * across[0] / bound:.2f}")
    print(f"vbs_fwd_mv = {1e3 * forward[0]:.1f}")
    print(f"vbs_rev_pct = {100 * reverse[0] / bound:.2f}")
    print(f"bound {bound:.3f} V at vdd {vdd:.3f} V, {len(mos)} devices")
    for label, (value, device, pair, time) in (("largest |V| across", across),
                                               ("largest forward VBS", forward),
                                               ("largest reverse VBS", reverse)):
        print(f"{label}: {value:.4f} V, {device} {pair}, at {time * 1e6:.4f} us")
    print("device, largest |V| across (V), its terminals and time (us), forward and reverse VBS (V)")
    for device, most, pair, time, ahead, behind in sorted(table, key=lambda row: -row[1]):
        print(f"  {device:24s} {most:7.4f} {pair} {time * 1e6:8.4f} {ahead:8.4f} {behind:7.4f}")
    return across[0] / bound, forward[0], reverse[0] / bound


def main(arguments):
    if arguments[:1] == ["saves"] and len(arguments) == 2:
        lines = save_lines(devices())
        with open(arguments[1], "w") as handle:
            handle.write("* every terminal node of the stress bench's devices, from the cell netlists\n")
            handle.write("\n".join(lines) + "\n")
        return
    if arguments:
        raise ValueError("usage: stress.py [saves FILE]")
    if "SIGNOFF_VDD" not in os.environ:
        raise ValueError("SIGNOFF_VDD is not set")
    vectors = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), WAVE))
    report(vectors, devices(), float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
