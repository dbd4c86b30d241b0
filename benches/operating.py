"""Operating points of the clocked assembly in one phase, for small-signal benches (loop, noise).

A transient runs the blocks from the bench clocks through the phase drivers, and gives each
node's value at an instant of the chosen phase. The small-signal decks then hold the switch
controls at that phase's levels (the phase drivers' latches have no defined DC state). Nodes
that float in that phase get a noiseless DC path across their capacitor and to a level, and the
levels are corrected until the operating point equals the transient's.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ASSEMBLY = ROOT / "benches" / "assembly.cir"
LIMIT = 10e-3
PASSES = 6

CLOCKED = ["Xphases phi1 phi2 vdd 0 rst_n p1e p1e_b p1d p1d_b p1 p1_b p2 p2_b init vdd 0 0 phases",
           "Vphi1 phi1s 0 PULSE(0 {vdd} 0 1n 1n 449n 1u)",
           "Vphi2 phi2s 0 PULSE(0 {vdd} 475n 1n 1n 499n 1u)",
           "Vrst rst_ns 0 PWL(0 0 990n 0 991n {vdd})",
           "Rphi1 phi1s phi1 100", "Rphi2 phi2s phi2 100", "Rrst rst_ns rst_n 1k"]

HIGH, LOW = "{vdd}", 0
# For each phase: the instant, the control levels, and the floating nodes with the nodes across
# their capacitors. The common-mode loop pins cmfb at the value that balances the OTA's currents,
# so its level steers the output common mode instead, and is set to put outp on its target.
PHASES = {
    "hold": {
        "instant": 2.955e-6,
        "controls": {"p1e": LOW, "p1e_b": HIGH, "p1d": LOW, "p1d_b": HIGH, "p1": LOW,
                     "p1_b": HIGH, "p2": HIGH, "p2_b": LOW, "init": LOW},
        "floating": {"xp": ["bp_p"], "xn": ["bp_n"], "cmfb": ["outp", "outn"],
                     "xswfp.top": [], "xswfn.top": []},
    },
    "track": {
        "instant": 2.440e-6,
        "controls": {"p1e": HIGH, "p1e_b": LOW, "p1d": HIGH, "p1d_b": LOW, "p1": HIGH,
                     "p1_b": LOW, "p2": LOW, "p2_b": HIGH, "init": LOW},
        "floating": {"cmfb": ["outp", "outn"], "xswip.top": [], "xswin.top": []},
    },
}
STEERED = {"cmfb": ("outp", -0.5)}
COMPARED = ["xp", "xn", "cmfb", "outp", "outn", "bp_p", "bp_n"]


class BenchError(Exception):
    pass


def run(folder, name, params, body, control):
    """Writes and runs one deck on the corner's models and the cells; returns its output."""
    lines = [f"* {name}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    lines += [f".include {ASSEMBLY}"] + list(body)
    lines += [".control", "set num_threads=1"] + list(control) + [".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*Error|failed!", text, re.M):
        raise BenchError(f"ngspice failed in {name}.sp; see {name}.log")
    return text


def values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^value {re.escape(name)} = (\S+)$", text, re.M)
        if not match:
            raise BenchError(f"no value for {name}")
        found[name] = float(match.group(1))
    return found


def nodes_of(phase):
    return COMPARED + [node for node in PHASES[phase]["floating"] if node not in COMPARED]


def transient_point(folder, params, phase):
    nodes = nodes_of(phase)
    control = ["save " + " ".join(nodes), "tran 1n 3u"]
    for index, node in enumerate(nodes):
        control += [f"meas tran h{index} find v({node}) at={PHASES[phase]['instant']}",
                    f'echo "value {node} = $&h{index}"']
    return values(run(folder, f"{phase}_transient", params, CLOCKED, control), nodes)


def dc_paths(phase, levels):
    """Noiseless resistors across each floating node's capacitors and to its level."""
    lines = []
    for number, (node, others) in enumerate(PHASES[phase]["floating"].items()):
        for index, other in enumerate(others):
            lines.append(f"Rdc{number}_{index} {node} {other} 100Meg noisy=0")
        lines.append(f"Rlv{number} {node} lv{number} 100Meg noisy=0")
        lines.append(f"Vlv{number} lv{number} 0 {levels[node]:.9g}")
    return lines


def controls(phase):
    return [f"Vphase_{net} {net} 0 {level}" for net, level in PHASES[phase]["controls"].items()]



def first_levels(phase, target):
    """Levels that put each floating node at its target if only its own resistors acted."""
    levels = {}
    for node, others in PHASES[phase]["floating"].items():
        levels[node] = (len(others) + 1) * target[node] - sum(target[other] for other in others)
    return levels


def corrected(phase, target, history):
    """Secant step on each level from its last two passes; a node that the rest of the circuit
    also pulls (cmfb through the common-mode loop) moves less than its resistors alone say."""
    (old_levels, old_op), (levels, op) = history[-2:] if len(history) > 1 else (history[0], history[0])
    updated = {}
    for node, others in PHASES[phase]["floating"].items():
        watched, slope = STEERED.get(node, (node, 1 / (len(others) + 1)))
        if len(history) > 1 and abs(levels[node] - old_levels[node]) > 1e-6:
            measured = (op[watched] - old_op[watched]) / (levels[node] - old_levels[node])
            if 1e-3 < abs(measured) < 2 and measured * slope > 0:
                slope = measured
        updated[node] = levels[node] + (target[watched] - op[watched]) / slope
    return updated


def operating_point(folder, params, phase):
    """The levels that put the small-signal deck at the phase's transient point, and a report."""
    target = transient_point(folder, params, phase)
    nodes = nodes_of(phase)
    levels = first_levels(phase, target)
    history = []
    for number in range(PASSES):
        control = ["op"] + [f'echo "value {node} = $&v({node})"' for node in nodes]
        op = values(run(folder, f"{phase}_op{number}", params, small_signal(phase, levels), control), nodes)
        history.append((levels, op))
        watched = [STEERED.get(node, (node, 0))[0] for node in PHASES[phase]["floating"]]
        if max(abs(op[node] - target[node]) for node in watched) < 1e-4:
            break
        levels = corrected(phase, target, history)
    report = [f"{phase} point {node}: op {op[node]:.5f} V, transient {target[node]:.5f} V" for node in nodes]
    worst = max(abs(op[node] - target[node]) for node in nodes)
    return levels, worst, report


def checked_point(folder, params, phase):
    """The phase's levels, after printing how far the operating point is from the transient;
    beyond LIMIT the small-signal figures would describe another state, so the bench stops."""
    levels, worst, report = operating_point(folder, params, phase)
    print("\n".join(report))
    print(f"op_error_{phase}_mv = {worst * 1e3:.4f}")
    if worst > LIMIT:
        raise BenchError(f"the {phase} operating point is more than 10 mV from the transient")
    return levels


def small_signal(phase, levels):
    """The deck body for AC or noise runs at the phase's operating point."""
    return controls(phase) + dc_paths(phase, levels)


def corner_params():
    return {"vdd": float(os.environ["SIGNOFF_VDD"]), "vcm": float(os.environ.get("SIGNOFF_VCM", "0.9"))}


def run_bench(name, main):
    """Runs a command bench's main; any failure is printed and exits non-zero, never a figure."""
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
