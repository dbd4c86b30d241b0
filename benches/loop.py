#!/usr/bin/env python3
"""Loop gain and phase margin of the differential and common-mode loops in the hold
configuration (command bench). Each loop is opened at one point with Middlebrook's double
injection (a series voltage and a shunt current probe), which keeps the loading on both sides
of the break: at the OTA inputs for the differential loop, at the CMFB node for the other."""
import os
from pathlib import Path

import numpy as np

from operating import BenchError, checked_point, corner_params, run, run_bench, small_signal


def read_complex(path):
    with open(path) as handle:
        header = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[1] != len(header) or len(header) % 2 == 0:
        raise BenchError(f"{path}: {table.shape[1]} columns for {len(header)} names")
    columns = {"frequency": table[:, 0]}
    for index in range(1, len(header), 2):
        if header[index] != header[index + 1]:
            raise BenchError(f"{path}: column {header[index]} has no imaginary part")
        columns[header[index]] = table[:, index] + 1j * table[:, index + 1]
    return columns


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain (positive at DC)."""
    magnitude = np.abs(gain)
    crossing = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or len(crossing) == 0:
        raise BenchError("the loop gain does not cross unity")
    k = crossing[0]
    a, b = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
    fraction = a / (a - b)
    ugf = 10 ** (np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    return ugf, 180 + phase[k] + fraction * (phase[k + 1] - phase[k])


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
    run(folder, "loop_ac", params, small_signal("hold", levels), control)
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


def report_margin(name, frequency, gain):
    """Prints a loop's DC gain, unity-gain frequency and phase margin; returns the margin."""
    try:
        ugf, pm = margin(frequency, gain)
    except BenchError as error:
        raise BenchError(f"{name} loop: {error}")
    print(f"loop_gain_{name}_db = {20 * np.log10(abs(gain[0])):.2f}")
    print(f"ugf_{name}_mhz = {ugf / 1e6:.3f}")
    print(f"pm_{name}_deg = {pm:.2f}")
    return pm


def main():
    folder = os.environ["SIGNOFF_DIR"]
    params = corner_params()
    levels = checked_point(folder, params, "hold")
    frequency, dm, cm = loop_gains(folder, params, levels)
    report_margin("dm", frequency, dm)
    report_margin("cm", frequency, cm)


if __name__ == "__main__":
    run_bench("loop", main)
