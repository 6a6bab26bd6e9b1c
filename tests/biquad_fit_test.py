#!/usr/bin/env python3
"""Known-answer tests of scripts/biquad_fit.py."""
import cmath
import math
import subprocess
import sys
import tempfile
from pathlib import Path

from tally import Tally

root = Path(__file__).resolve().parent.parent
script = root / "scripts" / "biquad_fit.py"
cases = root / "tests" / "cases"


def section(f0, q, gain, delay=0.0):
    rows = []
    for index in range(201):
        frequency = 1e4 * 10 ** (index / 50)
        s = 2j * math.pi * frequency
        w0 = 2 * math.pi * f0
        h = gain * w0 * w0 / (s * s + s * w0 / q + w0 * w0) * cmath.exp(-s * delay)
        rows.append(f"{frequency:.8e} {h.real:.8e} {h.imag:.8e}")
    return rows


def run(path):
    result = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def main():
    tally = Tally()
    check = tally.check

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)

        # known sections, ascending and descending
        known = [("q06", 2.0e6, 0.60, 1.0, 0.0), ("q09", 2.0e6, 0.90, 1.0, 0.0),
                 ("q0707_slow", 1.0e6, 0.7071, 0.5, 0.0), ("q09_delay", 2.0e6, 0.90, 1.0, 5e-9)]
        for name, f0, q, gain, delay in known:
            rows = section(f0, q, gain, delay)
            for order, data in (("up", rows), ("down", rows[::-1])):
                path = folder / f"{name}_{order}"
                path.write_text("\n".join(data) + "\n")
                code, figures = run(path)
                got_q, got_f0 = figures.get("q", 0), figures.get("f0_mhz", 0)
                ok = code == 0 and abs(got_q - q) < 0.002 and abs(got_f0 - f0 / 1e6) < 0.002 * f0 / 1e6
                check(f"{name} {order}", ok, f"q {got_q} f0 {got_f0} MHz against {q} and {f0 / 1e6}")
                got_gain = figures.get("gain_db", 99)
                check(f"{name} {order} gain", abs(got_gain - 20 * math.log10(gain)) < 0.01, f"{got_gain} dB")

        # an RLC section simulated by ngspice
        result = subprocess.run(["ngspice", "-b", str(cases / "biquad_rlc.sp")], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        code, figures = run(folder / "shape_response")
        ok = result.returncode == 0 and code == 0 and abs(figures.get("q", 0) - 0.8) < 0.002 \
            and abs(figures.get("f0_mhz", 0) - 1.5915) < 0.003
        check("ngspice rlc section", ok, f"q {figures.get('q')} f0 {figures.get('f0_mhz')} against 0.8 and 1.5915")

        # inputs that must fail
        bad = {
            "missing": None,
            "empty": "",
            "garbled": "\n".join(section(2e6, 0.7, 1)[:50]) + "\n1e6 oops 0.1\n",
            "two columns": "\n".join(" ".join(row.split()[:2]) for row in section(2e6, 0.7, 1)) + "\n",
            "no corner": "\n".join(section(2e9, 0.7, 1)) + "\n",
            "binary": "\x00\x01\x02garbage",
        }
        for name, text in bad.items():
            path = folder / f"bad_{name.replace(' ', '_')}"
            if text is not None:
                path.write_text(text)
            code, figures = run(path)
            check(f"{name} fails", code != 0 and "q" not in figures, f"exit {code}")

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
