#!/usr/bin/env python3
"""Types out the butter3_*.txt and butter2_1mhz.txt inputs of tests/butter3_fit_test.py."""
import math
from pathlib import Path

out = Path(__file__).resolve().parent
grid = [1e4 * 10 ** (i / 100) for i in range(401)]


def butter3(f, fc):
    s = 1j * f / fc
    return 1 / ((1 + s) * (1 + s + s * s))


def butter2(f, fc):
    s = 1j * f / fc
    return 1 / (1 + math.sqrt(2) * s + s * s)


def lobes(f, fc, high, low):
    t = math.log10(f / (0.1 * fc))
    if not 0 <= t <= 1:
        return 1.0
    wave = math.sin(2 * math.pi * t)
    return 10 ** (wave * (high if wave > 0 else low) / 20)


def write(name, rows):
    (out / name).write_text("".join(f"{f:.8e} {h.real:.8e} {h.imag:.8e}\n" for f, h in rows))


write("butter3_1mhz.txt", [(f, butter3(f, 1e6)) for f in grid])
write("butter3_2mhz.txt", [(f, butter3(f, 2e6)) for f in grid])
write("butter3_scaled.txt", [(f, -0.25 * butter3(f, 2e6)) for f in grid])
write("butter2_1mhz.txt", [(f, butter2(f, 1e6)) for f in grid])
write("butter3_lobes_dip.txt", [(f, lobes(f, 1e6, 0.4, 0.7) * butter3(f, 1e6)) for f in grid])
write("butter3_lobes_peak.txt", [(f, lobes(f, 1e6, 0.7, 0.4) * butter3(f, 1e6)) for f in grid])
write("butter3_short.txt", [(f, butter3(f, 1e6)) for f in grid[:299]])
rows = [f"{f:.8e} {butter3(f, 1e6).real:.8e} {butter3(f, 1e6).imag:.8e}\n" for f in grid]
rows[120] = rows[120].replace("e+05 ", "e+05", 1)
(out / "butter3_garbled.txt").write_text("".join(rows))
