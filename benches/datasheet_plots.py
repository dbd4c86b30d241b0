#!/usr/bin/env python3
"""Datasheet plots from the run folders of `signoff run signoff/rawtrack.toml` (make check):
the held spectrum at tt, the step at each corner, and the output common mode at each corner after
power-up and after a wake from power-down."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import SFDR_BIN, read_columns, sfdr_db  # noqa: E402
from model import MODEL_BIN, MODEL_COUNT, compile_model, model_spectrum  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def folder(runs, bench, corner):
    path = runs / "spec" / bench / corner
    if not path.is_dir():
        raise SystemExit(f"no run folder {path}: run `make check` first")
    return path


def spectrum(runs, out):
    held = read_columns(folder(runs, "sfdr", "tt") / "sfdr_held.txt", ["held"])["held"]
    model_folder = Path("build/datasheet_model")
    model_folder.mkdir(parents=True, exist_ok=True)
    model_held = model_spectrum(model_folder, compile_model(model_folder), None)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), dpi=90)
    for axes, samples, signal_bin, title in (
            (top, held, SFDR_BIN, "transistors (extracted core), tt, vcm 0.9 V"),
            (bottom, model_held, MODEL_BIN, "model at its typical parameters")):
        value = sfdr_db(samples, signal_bin)[0]
        amplitudes = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
        level = 20 * np.log10(np.maximum(amplitudes, 1e-12) / amplitudes[signal_bin])
        if len(samples) <= 64:
            axes.stem(np.arange(1, len(level)), level[1:], basefmt=" ", bottom=-160)
        else:
            axes.plot(np.arange(1, len(level)), level[1:], lw=0.6)
        axes.set_ylim(-160, 5)
        axes.set_ylabel("dBc")
        axes.set_title(f"{title}: {len(samples)} held samples at bin {signal_bin}, "
                       f"SFDR {value:.1f} dB", fontsize=9)
    bottom.set_xlabel("bin")
    figure.tight_layout()
    figure.savefig(out / "held_spectrum.png")


def steps(runs, out):
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=90)
    for corner in CORNERS:
        path = folder(runs, "step", corner)
        wave = read_columns(path / "step_wave.txt", ["time", "vod"])
        marks = read_columns(path / "step_marks.txt", ["hold_start", "hold_final"])
        start, stop = marks["hold_start"][0], marks["hold_final"][0]
        final = np.interp(stop, wave["time"], wave["vod"])
        shown = (wave["time"] >= start) & (wave["time"] <= start + 500e-9)
        error = np.abs(wave["vod"][shown] - final)
        axes.semilogy((wave["time"][shown] - start) * 1e9, np.maximum(error, 1e-6) * 1e3,
                      lw=1, label=corner)
    axes.axhline(0.5, color="k", lw=0.8, ls="--")
    axes.axvline(350, color="k", lw=0.8, ls=":")
    axes.set_xlabel("time from the start of hold (ns)")
    axes.set_ylabel("|error| (mV)")
    axes.set_ylim(1e-3, 2e3)
    axes.set_title("1.0 V differential step, vcm 0.9 V: 0.5 mV band and the 350 ns limit", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "step_corners.png")


def powerup(runs, out):
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=90)
    for corner in CORNERS:
        samples = read_columns(folder(runs, "powerup", corner) / "powerup_samples.txt",
                               ["instant", "cm", "ready"])
        axes.plot((samples["instant"] - samples["ready"][0]) * 1e6, samples["cm"], ".-", lw=0.8,
                  label=corner)
    axes.axhline(0.8, color="k", lw=0.8, ls="--")
    axes.set_xlabel("time from the supply reaching its value (us)")
    axes.set_ylabel("output common mode (V)")
    axes.set_title("power-up, vcm 0.9 V: output common mode at the ADC instant of each period",
                   fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "powerup_cm.png")


def wake(runs, out):
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=90)
    for corner in CORNERS:
        samples = read_columns(folder(runs, "wake", f"{corner}_clocks_0_vcm_1.0") / "wake_samples.txt",
                               ["instant", "cm", "ready", "valid_rise"])
        ready = samples["ready"][0]
        line, = axes.plot((samples["instant"] - ready) * 1e6, samples["cm"], ".-", lw=0.8,
                          label=corner)
        axes.axvline((samples["valid_rise"][0] - ready) * 1e6, color=line.get_color(), lw=0.8,
                     ls=":")
    axes.axvline(12, color="k", lw=0.8, ls="--")
    axes.set_xlabel("time from pd falling (us)")
    axes.set_ylabel("output common mode (V)")
    axes.set_title("wake-up at vcm 1.0 V, clocks stopped in power-down: output common mode at the\n"
                   "ADC instant; valid rises at the dotted line, the 12 us limit is dashed", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "wake_cm.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_plots.py SIGNOFF_RUN_FOLDER OUTPUT_FOLDER")
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    spectrum(runs, out)
    steps(runs, out)
    powerup(runs, out)
    wake(runs, out)


if __name__ == "__main__":
    main()
