#!/usr/bin/env python3
"""Known-answer tests of scripts/coupling.py."""
import re
import subprocess
import sys
from pathlib import Path

from tally import Tally

root = Path(__file__).resolve().parent.parent
script = root / "scripts" / "coupling.py"
cases = root / "tests" / "cases"


def run(netlist, *args):
    result = subprocess.run([sys.executable, str(script), str(netlist), *args], capture_output=True, text=True)
    worst = re.search(r"^worst_ff = (\S+)", result.stdout, re.M)
    count = re.search(r"^rows = (\d+), missed = (\d+)", result.stdout, re.M)
    return (result.returncode, float(worst.group(1)) if worst else None,
            tuple(map(int, count.groups())) if count else None, result.stdout + result.stderr)


def row(report, net, other):
    for line in report.splitlines():
        fields = line.split()
        if len(fields) > 7 and fields[0] == net and fields[1] == other:
            return fields
    return []


def main():
    tally = Tally()
    check = tally.check

    # twins within 10% or 0.5 fF, Magic's names summed, pbias no twin of nbias
    code, worst, count, report = run(cases / "coupling_match.spice", "ap:an", "sump:sumn")
    check("matching twins pass", code == 0 and count == (8, 0), f"exit {code}, rows and misses {count}")
    check("worst of the matching twins", worst is not None and abs(worst + 0.9) < 1e-6, f"{worst}")
    check("sump seen from ap as sumn from an", row(report, "ap", "sump")[3:5] == ["an", "sumn"], row(report, "ap", "sump"))
    check("unnamed nets summed", row(report, "ap", "(unnamed)")[2:3] == ["0.40"] and row(report, "ap", "(unnamed)")[5:6] == ["0.50"],
          row(report, "ap", "(unnamed)"))
    check("pbias is its own twin", row(report, "ap", "pbias")[3:5] == ["an", "pbias"], row(report, "ap", "pbias"))
    check("string node twin", row(report, "ap", "r3ap_1")[3:5] == ["an", "r3an_1"], row(report, "ap", "r3ap_1"))

    # 2.5 fF more on one side, and a coupling twice its twin's, in both orders
    code, worst, count, report = run(cases / "coupling_differ.spice", "ap:an", "sump:sumn")
    check("differing twins fail", code != 0 and count == (4, 2), f"exit {code}, rows and misses {count}")
    check("worst of the differing twins", worst is not None and abs(worst + 2.5) < 1e-6, f"{worst}")
    check("factor of two missed", "MISSED" in " ".join(row(report, "sump", "bw")), row(report, "sump", "bw"))
    code, worst, count, report = run(cases / "coupling_differ.spice", "an:ap", "sumn:sump")
    check("differing twins fail, other order", code != 0 and count == (4, 2), f"exit {code}, rows and misses {count}")
    check("worst, other order", worst is not None and abs(worst - 2.5) < 1e-6, f"{worst}")

    # listed exceptions print their reason and pass
    code, _, count, report = run(cases / "coupling_differ.spice", "ap:an", "sump:sumn",
                                 "--except", "ap:vss=one more tie", "--except", "sumn:bw=shield on one side")
    check("exceptions pass", code == 0 and count == (4, 0) and "exception: one more tie" in report
          and "exception: shield on one side" in report, f"exit {code}, rows and misses {count}")
    code, _, _, report = run(cases / "coupling_differ.spice", "ap:an", "--except", "ap:vss")
    check("exception without a reason fails", code != 0, report)

    # inputs that must fail
    for name, args in [("missing netlist", (cases / "coupling_none.spice", "ap:an")),
                       ("garbled value", (cases / "coupling_garbled.spice", "ap:an")),
                       ("no capacitors", (cases / "coupling_no_caps.spice", "ap:an")),
                       ("absent twin net", (cases / "coupling_match.spice", "mp:mn")),
                       ("pair not A:B", (cases / "coupling_match.spice", "ap"))]:
        code, _, count, report = run(*args)
        check(f"{name} fails", code != 0 and count is None, report.strip())

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
