#!/usr/bin/env python3
"""Known-answer tests of scripts/ground_couplings.py."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from tally import Tally

root = Path(__file__).resolve().parent.parent
script = root / "scripts" / "ground_couplings.py"
cases = root / "tests" / "cases"
text = ""


def run(source, folder, *args):
    target = folder / "grounded.spice"
    target.unlink(missing_ok=True)
    result = subprocess.run([sys.executable, str(script), str(source), str(target), *args],
                            capture_output=True, text=True)
    caps = {}
    if result.returncode == 0 and target.exists():
        for line in target.read_text().splitlines():
            fields = line.split()
            if fields and fields[0][0] == "C":
                caps[fields[0]] = (fields[1], fields[2], float(fields[3]))
    figures = dict(re.findall(r"^(\w+) = (\S+)", result.stdout, re.M))
    global text
    text = target.read_text() if result.returncode == 0 and target.exists() else ""
    return result.returncode, caps, figures, result.stdout + result.stderr


def to_ground(caps, net, ground="vss"):
    return sum(value for first, second, value in caps.values() if ground in (first, second) and net in (first, second))


def main():
    tally = Tally()
    check = tally.check

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        code, caps, figures, report = run(cases / "ground_couplings_known.spice", folder)
        check("known runs", code == 0, report.strip())
        check("ports kept coupled", caps.get("C0") == ("ap", "an", 2e-15), f"{caps.get('C0')}")
        check("ground couplings kept", caps.get("C1") == ("ap", "vss", 1e-15) and caps.get("C4") == ("x2", "vss", 1e-16),
              f"{caps.get('C1')} {caps.get('C4')}")
        check("port to inner net split", caps.get("C2a") == ("ap", "vss", 3e-15) and caps.get("C2b") == ("x1", "vss", 3e-15)
              and "C2" not in caps, f"{caps.get('C2a')} {caps.get('C2b')}")
        check("inner nets split", caps.get("C3a") == ("x1", "vss", 5e-16) and caps.get("C3b") == ("x2", "vss", 5e-16),
              f"{caps.get('C3a')} {caps.get('C3b')}")
        check("each net keeps its capacitance", abs(to_ground(caps, "ap") - 4.2e-15) < 1e-21
              and abs(to_ground(caps, "x2") - 3.1e-15) < 1e-21, f"ap {to_ground(caps, 'ap')}, x2 {to_ground(caps, 'x2')}")
        check("body's coupling to a net moved to ground", caps.get("C7") == ("ap", "vss", 2e-16), f"{caps.get('C7')}")
        check("bodies' ties and their own capacitors dropped", not {"C6", "C8", "C6a", "C8a"} & set(caps)
              and "Rfloat0" not in text and "Rfloat1" not in text, f"{sorted(caps)}")
        check("kept, moved and dropped totals", figures.get("kept_ff") == "3.10" and figures.get("moved_ff") == "6.20"
              and figures.get("dropped_ff") == "0.50", f"{figures}")

        # the same netlist grounded on another port
        code, caps, figures, report = run(cases / "ground_couplings_known.spice", folder, "--ground", "an")
        check("other ground port", code == 0 and caps.get("C1") == ("ap", "vss", 1e-15)
              and caps.get("C2a") == ("ap", "an", 3e-15) and caps.get("C2b") == ("x1", "an", 3e-15),
              f"{caps.get('C2a')} {caps.get('C2b')}")

        for name, source, args in [("missing netlist", cases / "ground_couplings_none.spice", ()),
                                   ("value with a suffix", cases / "ground_couplings_suffix.spice", ()),
                                   ("no capacitors", cases / "coupling_no_caps.spice", ()),
                                   ("no subckt", cases / "butter3_short.txt", ()),
                                   ("ground not a port", cases / "ground_couplings_known.spice", ("--ground", "0"))]:
            code, _, figures, report = run(source, folder, *args)
            check(f"{name} fails", code != 0 and not figures and not (folder / "grounded.spice").exists(), report.strip())

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
