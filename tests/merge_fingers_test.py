#!/usr/bin/env python3
"""Known-answer tests of scripts/merge_fingers.py."""
import subprocess
import sys
import tempfile
from pathlib import Path

from tally import Tally

root = Path(__file__).resolve().parent.parent
script = root / "scripts" / "merge_fingers.py"
cases = root / "tests" / "cases"


def run(source, folder):
    target = folder / "merged.spice"
    target.unlink(missing_ok=True)
    result = subprocess.run([sys.executable, str(script), str(source), str(target)],
                            capture_output=True, text=True)
    devices = {}
    if result.returncode == 0 and target.exists():
        for line in target.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].startswith("X") and "=" in line:
                params = dict(field.split("=", 1) for field in fields if "=" in field)
                devices[fields[0]] = (fields[1:6], params)
    return result.returncode, devices, result.stdout


def main():
    tally = Tally()
    check = tally.check

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        known = cases / "merge_fingers_known.spice"

        code, devices, report = run(known, folder)
        check("known runs", code == 0 and "mos_before = 9" in report and "mos_after = 6" in report, report.strip())
        pair = devices.get("X0", ([], {}))[1]
        check("pair width and fingers", pair.get("w") == "30u" and pair.get("ng") == "3", f"{pair}")
        check("reversed finger areas", pair.get("ad") == "11p" and pair.get("as") == "7p"
              and pair.get("pd") == "16u" and pair.get("ps") == "12u", f"{pair}")
        check("length kept", pair.get("l") == "1.25u" and pair.get("pre_layout") == "0", f"{pair}")
        check("other gate kept apart", devices.get("X3", ([], {}))[1].get("w") == "10u", f"{devices.get('X3')}")
        check("other length kept apart", "X4" in devices and devices["X4"][1].get("l") == "1u", f"{devices.get('X4')}")
        check("other bulk kept apart", "X5" in devices and devices["X5"][0][3] == "vdd", f"{devices.get('X5')}")
        dummy = devices.get("X6", ([], {}))[1]
        check("dummies merged", dummy.get("w") == "10u" and dummy.get("ng") == "2" and "X7" not in devices,
              f"{dummy}")
        text = (folder / "merged.spice").read_text() if code == 0 else ""
        check("passives unchanged", "X9 o1p inp o1n vss rppd l=24u w=0.5u" in text
              and "Cw0 o1p o1n 1.5e-15" in text, "resistor and capacitor lines")

        # the same fingers with the reversed one first
        lines = known.read_text().splitlines()
        reordered = folder / "reordered.spice"
        order = lines[:2] + [lines[3], lines[2]] + lines[4:]
        reordered.write_text("\n".join(order) + "\n")
        code, devices, _ = run(reordered, folder)
        first = devices.get("X1", ([], {}))
        check("reversed finger first", code == 0 and first[0][:3] == ["tail", "inp", "o1p"]
              and first[1].get("ad") == "7p" and first[1].get("as") == "11p" and first[1].get("w") == "30u",
              f"{first}")

        for name in ("no_width", "bad_value", "no_subckt", "no_mos"):
            code, devices, _ = run(cases / f"merge_fingers_{name}.spice", folder)
            check(f"{name} fails", code != 0 and not devices, f"exit {code}")
        code, devices, _ = run(cases / "merge_fingers_missing.spice", folder)
        check("missing file fails", code != 0 and not devices, f"exit {code}")

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
