#!/usr/bin/env python3
"""Known answers for scripts/noise_split.py."""
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "scripts"))
from noise_split import split  # noqa: E402
from tally import Tally  # noqa: E402

cases = root / "tests" / "cases"
tally = Tally()
check = tally.check


# shares from the sources, never from the device totals
total, shares = split((cases / "noise_split_known.txt").read_text().splitlines())
check("known total", abs(total - 5e-6) < 1e-12)
check("resistor share", abs(shares["n.xdut.xa.nr1"] - 3e-6) < 1e-12)
check("transistor share", abs(shares["n.xdut.xm1.nsg13_lv_pmos"] - 4e-6) < 1e-12)
check("two devices only", len(shares) == 2)

for bad in ("noise_split_short.txt", "noise_split_no_total.txt"):
    try:
        split((cases / bad).read_text().splitlines())
        check(f"{bad} must fail", False)
    except ValueError:
        check(f"{bad} must fail", True)

sys.exit(tally.close())
