#!/usr/bin/env python3
"""Post scripts of the transient benches: each reads the files its deck wrote in $SIGNOFF_DIR
and prints figures as `name = number`. A missing, short or garbled file is an error (exit 1)."""
import math
import os
import sys

import numpy as np

SFDR_BIN = 29
SFDR_COUNT = 64


def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames, by name, as arrays of floats."""
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in names if name not in header]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)} in the header")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields for {len(header)} columns")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}")
    if not rows:
        raise ValueError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    # wr_singlescale is not set for sample files, so a name can head two columns: take the last
    return {name: table[:, len(header) - 1 - header[::-1].index(name)] for name in names}


def settle_time(time, value, start, stop, band):
    """Time from `start` until `value` stays within `band` of its value at `stop`."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the record")
    final = np.interp(stop, time, value)
    inside = (time > start) & (time < stop)
    outside = inside & (np.abs(value - final) > band)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    # the crossing into the band lies between this point and the next
    error_here = abs(value[last] - final) - band
    error_next = abs(value[last + 1] - final) - band
    fraction = error_here / (error_here - error_next) if error_next < 0 else 1.0
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def settled_since(instants, values, ready, band, final_count=5, least_after=10):
    """Time from `ready` to the first sample of the last run of samples within `band` of the mean
    of the last `final_count`; fails unless at least `least_after` samples lie in that run."""
    if len(instants) != len(values) or len(values) < final_count + least_after:
        raise ValueError(f"{len(values)} samples are too few")
    if np.any(np.diff(instants) <= 0):
        raise ValueError("sample instants are not increasing")
    final = values[-final_count:].mean()
    outside = np.flatnonzero(np.abs(values - final) > band)
    first = outside[-1] + 1 if len(outside) else 0
    if len(values) - first < least_after:
        raise ValueError(f"only {len(values) - first} samples follow the last one outside the band")
    return instants[first] - ready, final


def sfdr_db(samples, signal_bin=SFDR_BIN):
    """Fundamental over the largest other bin of a coherent record (no window), DC left out."""
    amplitudes = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    spurs = np.delete(amplitudes[1:], signal_bin - 1)
    spur_bin = int(np.argmax(spurs)) + 1
    spur_bin += spur_bin >= signal_bin
    return 20 * math.log10(amplitudes[signal_bin] / spurs.max()), amplitudes[signal_bin], spur_bin


def step(folder):
    wave = read_columns(os.path.join(folder, "step_wave.txt"), ["time", "vod"])
    marks = read_columns(os.path.join(folder, "step_marks.txt"), ["hold_start", "hold_final"])
    for start, stop in zip(marks["hold_start"], marks["hold_final"]):
        settle = settle_time(wave["time"], wave["vod"], start, stop, 0.5e-3)
        print(f"settle_ns = {settle * 1e9:.2f}")


def powerup(folder):
    samples = read_columns(os.path.join(folder, "powerup_samples.txt"), ["instant", "cm", "ready"])
    settle, final = settled_since(samples["instant"], samples["cm"], samples["ready"][0], 2e-3)
    print(f"cm_final_v = {final:.5f}")
    print(f"settle_us = {settle * 1e6:.3f}")


def first_after(instants, values, moment):
    """The first sample taken after `moment`."""
    later = np.flatnonzero(instants > moment)
    if len(later) == 0:
        raise ValueError(f"no sample after {moment:g} s")
    return instants[later[0]], values[later[0]]


def wake(folder):
    samples = read_columns(os.path.join(folder, "wake_samples.txt"),
                           ["instant", "cm", "held", "ready", "valid_rise"])
    ready = samples["ready"][0]
    settle, final = settled_since(samples["instant"], samples["cm"], ready, 2e-3)
    valid = samples["valid_rise"][0] - ready
    instant, held = first_after(samples["instant"], samples["held"], samples["valid_rise"][0])
    print(f"cm_final_v = {final:.5f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"valid_us = {valid * 1e6:.3f}")
    print(f"valid_margin_us = {(valid - settle) * 1e6:.3f}")
    print(f"first_err_mv = {(held - 0.5) * 1e3:.4f}")
    print(f"first sample after valid at {instant * 1e6:.3f} us")


def powerup_ramp(folder):
    samples = read_columns(os.path.join(folder, "powerup_ramp_samples.txt"),
                           ["instant", "cm", "ready", "valid_rise"])
    ready = samples["ready"][0]
    settle, final = settled_since(samples["instant"], samples["cm"], ready, 2e-3)
    valid = samples["valid_rise"][0] - ready
    print(f"cm_final_v = {final:.5f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"valid_us = {valid * 1e6:.3f}")
    print(f"valid_margin_us = {(valid - settle) * 1e6:.3f}")


def sfdr(folder):
    samples = read_columns(os.path.join(folder, "sfdr_held.txt"), ["held"])["held"]
    if len(samples) != SFDR_COUNT:
        raise ValueError(f"{len(samples)} held samples, expected {SFDR_COUNT}")
    value, fundamental, spur_bin = sfdr_db(samples)
    print(f"sfdr_db = {value:.3f}")
    print(f"fundamental_v = {fundamental:.6f}")
    print(f"largest spur in bin {spur_bin}")


BENCHES = {"step": step, "powerup": powerup, "powerup_ramp": powerup_ramp, "sfdr": sfdr,
           "wake": wake}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: measure.py {'|'.join(BENCHES)}")
    try:
        BENCHES[sys.argv[1]](os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, ValueError) as error:
        print(f"{sys.argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)
