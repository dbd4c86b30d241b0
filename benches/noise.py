#!/usr/bin/env python3
"""Sampled noise estimate from .noise (command bench). ngspice has no periodic noise analysis
and its devices are silent in a transient, so the estimate adds two stationary analyses: the
noise across the sampling capacitors in track, integrated over all frequencies (what the top
plates freeze when p1e opens), and the noise of the held differential output in hold."""
import math
import os
import re

from operating import BenchError, checked_point, corner_params, run, run_bench, small_signal

BAND = "dec 20 1k 100g"


def integrated(text):
    match = re.search(r"^onoise_total = (\S+)$", text, re.M)
    if not match:
        raise BenchError("no integrated output noise")
    return float(match.group(1))


# what each phase's noise is read on, and the line that forms it
PROBES = {
    # the differential voltage across the two sampling capacitors
    "track": ("v(caps)", ["Bcaps caps 0 v = v(bp_p) - v(xp) - v(bp_n) + v(xn)"]),
    "hold": ("v(outp,outn)", []),
}


def phase_noise(folder, params, phase):
    levels = checked_point(folder, params, phase)
    probe, body = PROBES[phase]
    control = ["option sparse", "alter @vip[acmag] = 1", f"noise {probe} vip {BAND}", "setplot noise2",
               'echo "onoise_total = $&onoise_total"']
    return integrated(run(folder, f"noise_{phase}", params, small_signal(phase, levels) + body, control))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    params = corner_params()
    track = phase_noise(folder, params, "track")
    hold = phase_noise(folder, params, "hold")
    print(f"vn_track_uvrms = {track * 1e6:.2f}")
    print(f"vn_hold_uvrms = {hold * 1e6:.2f}")
    print(f"vn_uvrms = {math.hypot(track, hold) * 1e6:.2f}")


if __name__ == "__main__":
    run_bench("noise", main)
