#!/usr/bin/env python3
"""Loop gain and phase margin of the vcmi buffer (command bench), opened with Middlebrook's double
injection between its pair replica and its error pair. The buffer's load steps between phases:
in track it drives the OTA inputs and, behind the input switches, the sampling capacitors; in
hold the top-plate switches are open and it drives almost nothing. Both are shown."""
import os
from pathlib import Path

from loop import middlebrook, read_complex, report_margin
from operating import checked_point, corner_params, run, run_bench, small_signal


def loop_gain(folder, params, phase, levels):
    sweep = "ac dec 40 1k 1g"
    voltage, current = f"vcmi_{phase}_voltage.txt", f"vcmi_{phase}_current.txt"
    control = ["set wr_vecnames", "set wr_singlescale",
               "alter @vprobe_v[acmag] = 1", sweep,
               f"wrdata {voltage} v(vcmi_cs) v(vcmi_cs_in)",
               "alter @vprobe_v[acmag] = 0", "alter @iprobe_v[acmag] = 1", sweep,
               f"wrdata {current} i(vprobe_v)"]
    run(folder, f"vcmi_{phase}_ac", params, small_signal(phase, levels), control)
    dv = read_complex(Path(folder) / voltage)
    di = read_complex(Path(folder) / current)
    tv = -dv["v(vcmi_cs)"] / dv["v(vcmi_cs_in)"]
    returned = di["i(vprobe_v)"]
    return dv["frequency"], middlebrook(tv, returned / (1 - returned))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    params = corner_params()
    for phase in ("track", "hold"):
        levels = checked_point(folder, params, phase)
        frequency, gain = loop_gain(folder, params, phase, levels)
        pm = report_margin(phase, frequency, gain)
        print(f"pm_deg = {pm:.2f}")


if __name__ == "__main__":
    run_bench("vcmi", main)
