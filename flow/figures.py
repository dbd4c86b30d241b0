#!/usr/bin/env python3
"""Figures of the flow bench from the flow's reports: violations, and the worst setup or hold
slack at each corner. Every report must be there and hold every figure, or it exits 1."""
import re
import sys

FINISH_COUNTS = ["max slew", "max fanout", "max cap", "setup", "hold"]
CORNER_FIGURES = ["antenna", "max_slew", "max_capacitance", "setup_s", "hold_s"]


def read(path):
    with open(path) as handle:
        return handle.read()


def routing_violations(path):
    """TritonRoute's final report lists each violation under a `violation type` line."""
    return len(re.findall(r"^\s*violation type", read(path), re.M))


def finish_counts(path):
    """The violation counts that the flow's final report prints."""
    found = dict(re.findall(r"^(max slew|max fanout|max cap|setup|hold) violation count (\d+)$",
                            read(path), re.M))
    missing = [name for name in FINISH_COUNTS if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} violation count")
    return {name: int(found[name]) for name in FINISH_COUNTS}


def corner_figures(path):
    """The figures that flow/report.tcl prints with one corner loaded."""
    found = dict(re.findall(r"^(\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$", read(path), re.M))
    missing = [name for name in CORNER_FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {name: float(found[name]) for name in CORNER_FIGURES}


def figures(drc_report, finish_report, slow_report, fast_report):
    corners = {"slow": corner_figures(slow_report), "fast": corner_figures(fast_report)}
    finish = finish_counts(finish_report)
    drc = routing_violations(drc_report)
    antenna = max(int(corners[corner]["antenna"]) for corner in corners)
    electrical = (finish["max slew"] + finish["max fanout"] + finish["max cap"]
                  + sum(int(corners[corner][name]) for corner in corners
                        for name in ("max_slew", "max_capacitance")))
    timing = finish["setup"] + finish["hold"]
    result = {"drc": drc, "antenna": antenna, "electrical": electrical, "flow_timing": timing,
              "violations": drc + antenna + electrical + timing}
    for corner, values in corners.items():
        result[f"setup_{corner}_ns"] = values["setup_s"] * 1e9
        result[f"hold_{corner}_ns"] = values["hold_s"] * 1e9
        result[f"slack_{corner}_ns"] = min(values["setup_s"], values["hold_s"]) * 1e9
    return result


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: figures.py DRC_REPORT FINISH_REPORT SLOW_REPORT FAST_REPORT")
    try:
        values = figures(*sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
