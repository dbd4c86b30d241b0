#!/usr/bin/env python3
"""Runs the model alone at its default (typical) parameters on the 4096-sample sine of the model
bench, and plots the held samples' spectrum."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import sfdr_db  # noqa: E402
from model import MODEL_BIN, MODEL_COUNT, compile_model, model_spectrum  # noqa: E402
from operating import run_bench  # noqa: E402


def main():
    folder, png = Path(sys.argv[1]), sys.argv[2]
    folder.mkdir(parents=True, exist_ok=True)
    held = model_spectrum(folder, compile_model(folder), None)
    sfdr, _, spur_bin = sfdr_db(held, MODEL_BIN)

    amplitudes = np.abs(np.fft.rfft(held)) * 2 / len(held)
    level = 20 * np.log10(np.maximum(amplitudes, 1e-12) / amplitudes[MODEL_BIN])
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=90)
    axes.plot(np.arange(1, len(level)), level[1:], lw=0.8)
    axes.set_ylim(-200, 5)
    axes.set_xlim(0, len(level))
    axes.set_xlabel("bin")
    axes.set_ylabel("dBc")
    axes.set_title(f"model at its typical parameters, {MODEL_COUNT} held samples at bin {MODEL_BIN}: "
                   f"SFDR {sfdr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"largest spur in bin {spur_bin}; {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: model_spectrum.py FOLDER PNG")
    run_bench("model_spectrum", main)
