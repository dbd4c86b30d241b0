#!/usr/bin/env python3
"""Plots the sfdr bench's run: input and held output against time, and the held samples' spectrum."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import SFDR_BIN, read_columns, sfdr_db  # noqa: E402


def main(folder, png):
    folder = Path(folder)
    wave = read_columns(folder / "sfdr_wave.txt", ["time", "vid", "vod"])
    held = read_columns(folder / "sfdr_held.txt", ["held"])["held"]
    sfdr = sfdr_db(held)[0]
    instants = 8.955e-6 + np.arange(len(held)) * 1e-6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), dpi=90)
    shown = (wave["time"] >= 6e-6) & (wave["time"] < 26e-6)
    top.plot(wave["time"][shown] * 1e6, wave["vid"][shown], label="input vip - vin", lw=1)
    top.plot(wave["time"][shown] * 1e6, wave["vod"][shown], label="output outp - outn", lw=1)
    picked = instants < 26e-6
    top.plot(instants[picked] * 1e6, held[picked], "k.", label="held at the ADC instant")
    top.set_xlabel("time (us)")
    top.set_ylabel("differential (V)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title("rawtrack at tt, 1.0 Vpp at bin 29 of 64, 1 MS/s")

    amplitudes = np.abs(np.fft.rfft(held)) * 2 / len(held)
    level = 20 * np.log10(np.maximum(amplitudes, 1e-12) / amplitudes[SFDR_BIN])
    bottom.stem(np.arange(len(level)), level, basefmt=" ", bottom=-140)
    bottom.set_ylim(-140, 5)
    bottom.set_xlabel("bin")
    bottom.set_ylabel("dBc")
    bottom.set_title(f"64 held samples: SFDR {sfdr:.1f} dB", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    print(f"{png}: SFDR {sfdr:.2f} dB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: demo_plot.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
