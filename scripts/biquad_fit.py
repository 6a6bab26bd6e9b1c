#!/usr/bin/env python3
"""Fits f0 and Q of a second-order low-pass to an AC response: biquad_fit.py [FILE]."""
import math
import os
import sys
from pathlib import Path

# The fit uses the magnitude alone, so an excess delay in the op-amp does not
# bend Q. |1/H|^2 of K w0^2 / (s^2 + s w0/Q + w0^2) is a polynomial in w^2,
# c0 + c1 w^2 + c2 w^4, with c0 = 1/K^2, c2 = 1/(K w0^2)^2 and
# c1 = (1/Q^2 - 2) / (K w0)^2, which least squares fits directly.

FIT_TOP = 2.0        # fit from the first point up to this many times f3db
MIN_POINTS = 10
SCALE = 2 * math.pi * 1e6


class FitError(Exception):
    pass


def read_response(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"cannot read {path}: {error}")
    points = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {line.strip()}")
        if len(values) != 3:
            raise FitError(f"{path}:{number}: expected frequency, real and imaginary parts")
        frequency, real, imaginary = values
        if not frequency > 0 or not all(math.isfinite(v) for v in values):
            raise FitError(f"{path}:{number}: bad point {line.strip()}")
        points.append((frequency, math.hypot(real, imaginary)))
    if len(points) < MIN_POINTS:
        raise FitError(f"{path}: {len(points)} points, at least {MIN_POINTS} needed")
    return sorted(points)


def f3db(points):
    level = points[0][1] / math.sqrt(2)
    for (f_low, m_low), (f_high, m_high) in zip(points, points[1:]):
        if m_low >= level > m_high:
            share = math.log(m_low / level) / math.log(m_low / m_high)
            return f_low * (f_high / f_low) ** share
    raise FitError("the response never falls 3 dB below its first point")


def solve3(matrix, vector):
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(3):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column])]
    return [rows[r][3] / rows[r][r] for r in range(3)]


def fit(points):
    top = FIT_TOP * f3db(points)
    used = [(f, m) for f, m in points if f <= top]
    if len(used) < MIN_POINTS:
        raise FitError(f"{len(used)} points below {top:.4g} Hz, at least {MIN_POINTS} needed")

    # each point weighted by its own size, so every frequency counts alike
    normal = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for frequency, magnitude in used:
        x = (2 * math.pi * frequency / SCALE) ** 2
        y = 1 / magnitude ** 2
        basis = [1 / y, x / y, x * x / y]
        for i in range(3):
            right[i] += basis[i]
            for j in range(3):
                normal[i][j] += basis[i] * basis[j]
    c0, c1, c2 = solve3(normal, right)
    if c0 <= 0 or c2 <= 0:
        raise FitError("the fit is not a low-pass section")
    a1_squared = c1 + 2 * math.sqrt(c0 * c2)
    if a1_squared <= 0:
        raise FitError("the fit has no damping")

    w0 = (c0 / c2) ** 0.25
    q = math.sqrt(c0) / (w0 * math.sqrt(a1_squared))
    worst = 0.0
    for frequency, magnitude in used:
        x = (2 * math.pi * frequency / SCALE) ** 2
        model = 1 / math.sqrt(c0 + c1 * x + c2 * x * x)
        worst = max(worst, abs(20 * math.log10(magnitude / model)))
    return {
        "f0_mhz": w0 * SCALE / (2 * math.pi) / 1e6,
        "q": q,
        "gain_db": -10 * math.log10(c0),
        "f3db_mhz": top / FIT_TOP / 1e6,
        "fit_error_db": worst,
    }


def run_post(argv, label, measure):
    """A shape bench's post step: measure the response named on the command
    line, or the run's shape_response, and print its figures."""
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "shape_response")
    else:
        print(f"usage: {os.path.basename(argv[0])} FILE", file=sys.stderr)
        return 2
    try:
        figures = measure(read_response(path))
    except FitError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return run_post(argv, "biquad fit", fit)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
