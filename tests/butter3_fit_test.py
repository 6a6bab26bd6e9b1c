#!/usr/bin/env python3
"""Known-answer tests of scripts/butter3_fit.py. The response files are typed out by tests/cases/butter3_cases.py."""
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from tally import Tally

root = Path(__file__).resolve().parent.parent
script = root / "scripts" / "butter3_fit.py"
cases = root / "tests" / "cases"

# Second-order Butterworth against the third-order one: the gap
# 10 log10((1 + x^4) / (1 + x^6)) peaks where u = x^2 solves u^3 + 3u - 2 = 0,
# u = cbrt(1 + sqrt 2) - cbrt(sqrt 2 - 1) = 0.59607, which gives 0.48610 dB. The
# sweep's nearest point (0.7762 fc) is 0.00013 dB lower.
U = (1 + math.sqrt(2)) ** (1 / 3) - (math.sqrt(2) - 1) ** (1 / 3)
SECOND_ORDER_DEV = 10 * math.log10((1 + U * U) / (1 + U ** 3))
SECOND_ORDER_ATTEN = 10 * math.log10(1 + 1e4)
THIRD_ORDER_ATTEN = 10 * math.log10(1 + 1e6)

# Every file runs 10 kHz to 100 MHz at 100 points a decade. The lobe files are
# the 1 MHz third order times a gain of sin(2 pi t) in dB with
# t = log10(f / 0.1 fc) from 0.1 fc to fc, scaled to the first peak
# (0.178 fc) and the second (0.562 fc). The scaled file has a gain of -0.25.
# name: f3db MHz and its tolerance, dev_db and its tolerance, atten and its tolerance
KNOWN = {
    "butter3_1mhz.txt": (1.0, 1e-6, 0.0, 1e-5, THIRD_ORDER_ATTEN, 1e-4),
    "butter3_2mhz.txt": (2.0, 4e-4, 0.0, 0.002, THIRD_ORDER_ATTEN, 0.005),
    "butter3_scaled.txt": (2.0, 4e-4, 0.0, 0.002, THIRD_ORDER_ATTEN, 0.005),
    "butter2_1mhz.txt": (1.0, 1e-6, SECOND_ORDER_DEV, 0.001, SECOND_ORDER_ATTEN, 0.001),
    "butter3_lobes_dip.txt": (1.0, 1e-6, 0.7, 1e-4, THIRD_ORDER_ATTEN, 1e-4),
    "butter3_lobes_peak.txt": (1.0, 1e-6, 0.7, 1e-4, THIRD_ORDER_ATTEN, 1e-4),
}
NAMES = ("f3db_mhz", "dev_db", "atten_10fc_db")


def run(arguments, environment=None):
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def near(figures, expected):
    f3db, f3db_tolerance, dev, dev_tolerance, atten, atten_tolerance = expected
    return (abs(figures.get("f3db_mhz", 0) - f3db) <= f3db_tolerance
            and abs(figures.get("dev_db", -1) - dev) <= dev_tolerance
            and abs(figures.get("atten_10fc_db", 0) - atten) <= atten_tolerance)


def shown(figures):
    return ", ".join(f"{name} {figures.get(name)}" for name in NAMES)


def main():
    tally = Tally()
    check = tally.check

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)

        # known responses, ascending and descending
        for name, expected in KNOWN.items():
            rows = (cases / name).read_text().splitlines()
            for order, data in (("up", rows), ("down", rows[::-1])):
                path = folder / f"{name}_{order}"
                path.write_text("\n".join(data) + "\n")
                code, figures = run([path])
                check(f"{name} {order}", code == 0 and near(figures, expected), shown(figures))

        # LC ladder simulated by ngspice, passband gain 0.5
        result = subprocess.run(["ngspice", "-b", str(cases / "butter3_ladder.sp")], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        code, figures = run([folder / "shape_response"])
        ok = result.returncode == 0 and code == 0 and near(figures, (1.0, 1e-4, 0.0, 0.001, THIRD_ORDER_ATTEN, 0.01))
        check("ngspice ladder", ok, shown(figures))

        # default input in SIGNOFF_DIR
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        code, figures = run([], environment)
        check("SIGNOFF_DIR", code == 0 and near(figures, KNOWN["butter3_1mhz.txt"]), shown(figures))
        environment.pop("SIGNOFF_DIR")
        code, figures = run([], environment)
        check("no input named fails", code != 0 and not figures, f"exit {code}")

        # inputs that must fail
        bad = [cases / "butter3_short.txt", cases / "butter3_garbled.txt", cases / "butter3_missing.txt"]
        flat = folder / "flat.txt"
        flat.write_text("".join(f"{1e4 * 10 ** (i / 100):.8e} 1 0\n" for i in range(401)))
        empty = folder / "empty.txt"
        empty.write_text("")
        for path in bad + [flat, empty]:
            code, figures = run([path])
            check(f"{path.name} fails", code != 0 and not figures, f"exit {code}")

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
