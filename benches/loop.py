#!/usr/bin/env python3
"""Loop gain and phase margin of the differential and common-mode loops in the hold
configuration (command bench).

The blocks are simulated in hold with their clocks at DC. Nodes that float in hold (the OTA
inputs, the CMFB node, the flip switches' boost nodes) get a DC path across their capacitor and
to a level, and the levels are corrected until the operating point equals the hold transient's.
Each loop is opened at one point with Middlebrook's double injection (a series voltage and a
shunt current probe), so the loading on both sides of the break is kept.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HOLD_INSTANT = 2.955e-6
# node, its resistors' other ends (across the capacitor), and the level's name
FLOATING = [
    ("xp", ["bp_p"], "lv_xp"),
    ("xn", ["bp_n"], "lv_xn"),
    ("cmfb", ["outp", "outn"], "lv_c"),
    ("xswfp.top", ["bp_p"], "lv_bp"),
    ("xswfn.top", ["bp_n"], "lv_bn"),
]
# The transient runs the phase drivers from the bench clocks. Their latches have no defined DC
# state, so the operating point and the AC runs hold the switches' controls at their hold levels.
CLOCKED = ["Xphases phi1 phi2 rst_n p1e p1e_b p1d p1d_b p1 p1_b p2 p2_b init vdd 0 phases",
           "Vphi1 phi1 0 PULSE(0 {vdd} 0 1n 1n 449n 1u)",
           "Vphi2 phi2 0 PULSE(0 {vdd} 475n 1n 1n 499n 1u)",
           "Vrst rst_n 0 PWL(0 0 990n 0 991n {vdd})"]
HOLD_STATE = [f"Vhold_{net} {net} 0 {level}" for net, level in
              [("p1e", 0), ("p1e_b", "{vdd}"), ("p1d", 0), ("p1d_b", "{vdd}"), ("p1", 0),
               ("p1_b", "{vdd}"), ("p2", "{vdd}"), ("p2_b", 0), ("init", 0)]]
COMPARED = ["xp", "xn", "cmfb", "outp", "outn", "bp_p", "bp_n", "xswfp.top", "xswfn.top"]
OP_LIMIT = 10e-3
PASSES = 6


class BenchError(Exception):
    pass


def deck(folder, name, params, control, extra=()):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [f"* loop bench: {name}", f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    lines += list(extra)
    lines += [f".include {ROOT / 'benches' / 'hold.cir'}", ".control", "set num_threads=1"]
    lines += control + [".endc", ".end"]
    path = Path(folder) / f"loop_{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"loop_{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*Error|failed!", run.stdout + run.stderr, re.M):
        raise BenchError(f"ngspice failed in loop_{name}.sp; see loop_{name}.log")
    return run.stdout


def values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^value {re.escape(name)} = (\S+)$", text, re.M)
        if not match:
            raise BenchError(f"no value for {name}")
        found[name] = float(match.group(1))
    return found


def echo_values(nodes, source):
    return [f'echo "value {node} = $&{source}({node})"' for node in nodes]


def hold_point(folder, params):
    control = ["save " + " ".join(COMPARED), "tran 1n 3u"]
    for index, node in enumerate(COMPARED):
        control += [f"meas tran h{index} find v({node}) at={HOLD_INSTANT}",
                    f'echo "value {node} = $&h{index}"']
    unset = {level: 0.0 for _, _, level in FLOATING}
    return values(deck(folder, "transient", {**params, **unset, "rdc": 1e12}, control, CLOCKED), COMPARED)


def levels_for(hold, op, levels):
    """One correction of each level, so that its node moves onto the hold value."""
    updated = {}
    for node, others, level in FLOATING:
        weight = len(others) + 1
        if levels is None:
            updated[level] = weight * hold[node] - sum(hold[other] for other in others)
        else:
            updated[level] = levels[level] + weight * (hold[node] - op[node])
    return updated


def operating_point(folder, params, hold):
    levels = levels_for(hold, None, None)
    for number in range(PASSES):
        control = ["op"] + echo_values(COMPARED, "v")
        op = values(deck(folder, f"op{number}", {**params, **levels, "rdc": 1e8}, control, HOLD_STATE), COMPARED)
        if max(abs(op[node] - hold[node]) for node, _, _ in FLOATING) < 1e-4:
            break
        levels = levels_for(hold, op, levels)
    return levels, op


def read_complex(path):
    with open(path) as handle:
        header = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[1] != len(header):
        raise BenchError(f"{path}: {table.shape[1]} columns for {len(header)} names")
    columns = {"frequency": table[:, 0]}
    index = 1
    while index < len(header):
        columns[header[index]] = table[:, index] + 1j * table[:, index + 1]
        index += 2
    return columns


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain (positive at DC)."""
    magnitude = np.abs(gain)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or len(below) == 0:
        raise BenchError("the loop gain does not cross unity")
    k = below[0]
    a, b = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
    fraction = a / (a - b)
    ugf = 10 ** (np.log10(frequency[k]) + fraction * (np.log10(frequency[k + 1]) - np.log10(frequency[k])))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    at_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
    return ugf, 180 + at_ugf


def loop_gains(folder, params, levels):
    sweep = "ac dec 40 1k 1g"
    control = ["set wr_vecnames", "set wr_singlescale",
               "alter @vprobe_p[acmag] = 0.5", "alter @vprobe_n[acmag] = -0.5", sweep,
               "wrdata dm_voltage.txt v(xp) v(xn) v(xp_ota) v(xn_ota)",
               "alter @vprobe_p[acmag] = 0", "alter @vprobe_n[acmag] = 0",
               "alter @iprobe_p[acmag] = 0.5", "alter @iprobe_n[acmag] = -0.5", sweep,
               "wrdata dm_current.txt i(vprobe_p) i(vprobe_n)",
               "alter @iprobe_p[acmag] = 0", "alter @iprobe_n[acmag] = 0",
               "alter @vprobe_c[acmag] = 1", sweep,
               "wrdata cm_voltage.txt v(cmfb) v(cmfb_ota)",
               "alter @vprobe_c[acmag] = 0", "alter @iprobe_c[acmag] = 1", sweep,
               "wrdata cm_current.txt i(vprobe_c)"]
    deck(folder, "ac", {**params, **levels, "rdc": 1e8}, control, HOLD_STATE)
    folder = Path(folder)
    dv = read_complex(folder / "dm_voltage.txt")
    di = read_complex(folder / "dm_current.txt")
    cv = read_complex(folder / "cm_voltage.txt")
    ci = read_complex(folder / "cm_current.txt")
    tv = -(dv["v(xp)"] - dv["v(xn)"]) / (dv["v(xp_ota)"] - dv["v(xn_ota)"])
    returned = di["i(vprobe_p)"] - di["i(vprobe_n)"]
    dm = middlebrook(tv, returned / (1 - returned))
    tv = -cv["v(cmfb)"] / cv["v(cmfb_ota)"]
    returned = ci["i(vprobe_c)"]
    cm = middlebrook(tv, returned / (1 - returned))
    return dv["frequency"], dm, cm


def main():
    folder = os.environ["SIGNOFF_DIR"]
    params = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vcm": float(os.environ.get("SIGNOFF_VCM", "0.9"))}
    hold = hold_point(folder, params)
    levels, op = operating_point(folder, params, hold)
    worst = max(abs(op[node] - hold[node]) for node in COMPARED)
    for node in COMPARED:
        print(f"hold point {node}: op {op[node]:.5f} V, transient {hold[node]:.5f} V")
    print(f"op_error_mv = {worst * 1e3:.4f}")
    if worst > OP_LIMIT:
        raise BenchError("the operating point is more than 10 mV from the hold transient")
    frequency, dm, cm = loop_gains(folder, params, levels)
    for name, gain in (("dm", dm), ("cm", cm)):
        print(f"loop_gain_{name}_db = {20 * np.log10(abs(gain[0])):.2f}")
    for name, gain in (("dm", dm), ("cm", cm)):
        try:
            ugf, pm = margin(frequency, gain)
        except BenchError as error:
            raise BenchError(f"{name} loop: {error}")
        print(f"ugf_{name}_mhz = {ugf / 1e6:.3f}")
        print(f"pm_{name}_deg = {pm:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
