#!/usr/bin/env python3
"""Runs the measurement decks of tests/cases and compares their figures."""
import re
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
cases = root / "tests" / "cases"
number = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def run_case(name):
    deck = cases / f"{name}.sp"
    if not deck.exists():
        return None, {}, f"no deck {deck.name}"
    try:
        result = subprocess.run(["ngspice", "-b", str(deck.relative_to(root))], cwd=root,
                                capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        return None, {}, str(error)
    figures = {}
    for line in result.stdout.splitlines():
        match = number.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return result.returncode, figures, ""


def main():
    rows = []
    for line in (cases / "expected.tsv").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rows.append(line.split("\t"))
    if not rows:
        print("no test rows in expected.tsv")
        return 1

    runs = {}
    passed = failed = 0
    for row in rows:
        name, figure = row[0], row[1]
        if name not in runs:
            runs[name] = run_case(name)
        code, figures, problem = runs[name]
        if len(row) == 2:
            ok = code is not None and (code != 0 or figure not in figures)
            verdict = "fails as it must" if ok else f"gave {figures.get(figure)} but must fail"
        elif code is None:
            ok, verdict = False, problem
        else:
            expected, tolerance = float(row[2]), float(row[3])
            value = figures.get(figure)
            ok = code == 0 and value is not None and abs(value - expected) <= tolerance
            verdict = f"{value} against {expected} +- {tolerance}, exit {code}"
        print(f"{'PASS' if ok else 'FAIL'} {name} {figure}: {verdict}")
        passed += ok
        failed += not ok
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
