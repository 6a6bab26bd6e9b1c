#!/usr/bin/env python3
"""Datasheet plots from the runs of the response and wake benches at tt."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

root = Path(__file__).resolve().parent.parent
runs = root / "build" / "signoff"


def response(path):
    folder = runs / "cruisefilter.sim.response" / "spec" / "response" / "tt"
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(8):
        data = np.loadtxt(folder / f"response_code{code}")
        axes.semilogx(data[:, 0], data[:, 1], label=f"code {code}", linewidth=1)
    axes.axhline(-3, color="grey", linewidth=0.5)
    axes.axvline(2e6, color="grey", linewidth=0.5)
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("cruisefilter at tt, every trim code (extracted op-amp)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def wake(path):
    folder = runs / "cruisefilter.sim.wake" / "spec" / "wake" / "tt"
    data = np.loadtxt(folder / "wake.txt")
    time = data[:, 0] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    axes[0].plot(time, data[:, 1], label="en")
    axes[0].plot(time, data[:, 2], label="ready")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    axes[1].plot(time, data[:, 3], label="outp")
    axes[1].plot(time, data[:, 4], label="outn")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7)
    axes[0].set_title("wake-up at tt, 0.3 V differential input (extracted op-amp)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "doc"
    response(target / "response.png")
    wake(target / "wake.png")
