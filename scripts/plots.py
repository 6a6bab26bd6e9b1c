#!/usr/bin/env python3
"""Datasheet plots from the runs of the response, shape, shape3, wake and noise_density benches at tt."""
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


# Runs of the shape benches at tt, one a response
MODES = [
    ("2 MHz, second order", "shape", "tt"),
    ("2 MHz, third order", "shape3", "tt_bw_0_order_1"),
    ("1 MHz, second order", "shape", "tt_bw_1_order_0"),
    ("1 MHz, third order", "shape3", "tt_bw_1_order_1"),
]


def modes(path):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, bench, run in MODES:
        data = np.loadtxt(runs / f"cruisefilter.sim.{bench}" / "spec" / bench / run / "shape_response")
        magnitude = np.hypot(data[:, 1], data[:, 2])
        axes.semilogx(data[:, 0], 20 * np.log10(magnitude / magnitude[0]), label=label, linewidth=1)
    axes.axhline(-3, color="grey", linewidth=0.5)
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("cruisefilter at tt, each response after trim (extracted op-amp)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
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
    axes[0].set_title("wake-up at tt, 0.3 V input (extracted op-amp, RTL cf_seq)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def read_ascii_raw(path):
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split("\t")[2] for line in lines[start:start + count]]
    values = lines.index("Values:") + 1
    numbers = []
    for line in lines[values:]:
        words = line.split()
        if words:
            numbers.append(float(words[-1]))
    data = np.array(numbers).reshape(points, count)
    return [(name, data[:, index]) for index, name in enumerate(names)]


# Contributors, each summed from its own noise sources over both sides
NOISE_GROUPS = [
    ("R3", [f"n.xdut.xnet.xr3{string}{side}.nr1" for string in "ab" for side in "pn"]),
    ("R2", [f"n.xdut.xnet.xr2{string}{side}.nr1" for string in "ab" for side in "pn"]),
    ("R1", [f"n.xdut.xnet.xr1{part}{side}.nr1" for part in ("a1", "b1", "a2", "b2") for side in "pn"]),
    ("input pair", ["n.xdut.xamp.x11.nsg13_lv_pmos", "n.xdut.xamp.x6.nsg13_lv_pmos"]),
    ("NMOS loads", ["n.xdut.xamp.x1.nsg13_lv_nmos", "n.xdut.xamp.x36.nsg13_lv_nmos"]),
    ("source 1 kohm", ["rsrcp", "rsrcn"]),
]


def noise(path):
    folder = runs / "cruisefilter.sim.noise_density" / "spec" / "noise_density" / "tt"
    # A PSP device lists some of its sources twice under one name, so the
    # vectors stay a list and every entry counts.
    vectors = read_ascii_raw(folder / "noise_density.raw")
    named = dict(vectors)
    frequency = named["frequency"]
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    axes.loglog(frequency, named["onoise_spectrum"] * 1e9, color="black", label="total")
    for label, devices in NOISE_GROUPS:
        power = np.zeros_like(frequency)
        for device in devices:
            sources = [values for name, values in vectors if name.startswith(f"onoise_{device}_")]
            if not sources:
                raise ValueError(f"no noise sources of {device}")
            power += sum(values ** 2 for values in sources)
        axes.loglog(frequency, np.sqrt(power) * 1e9, label=label, linewidth=1)
    axes.axvline(2e6, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("differential output noise at tt (extracted op-amp)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "doc"
    response(target / "response.png")
    modes(target / "modes.png")
    wake(target / "wake.png")
    noise(target / "noise.png")
