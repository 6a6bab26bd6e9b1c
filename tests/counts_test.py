#!/usr/bin/env python3
"""The benches' copy of cf_seq's counts (benches/inc/counts.inc) against the RTL's parameters."""
import re
import sys
from pathlib import Path

from tally import Tally

root = Path(__file__).resolve().parent.parent
cases = root / "tests" / "cases"

# counts.inc name -> cf_seq parameter
NAMES = {
    "ready_cycle_default": "READY_CYCLE",
    "ready_cycle_order": "READY_CYCLE_ORDER",
    "ready_cycle_bw": "READY_CYCLE_BW",
    "ready_cycle_bw_order": "READY_CYCLE_BW_ORDER",
    "enable_cycle": "ENABLE_CYCLE",
    "release_cycle": "RELEASE_CYCLE",
}


class CountError(Exception):
    pass


def bench_counts(path):
    text = Path(path).read_text()
    found = {}
    for line in text.splitlines():
        if not line.startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)=(\d+)(?=\s|$)", line):
            found[name] = int(value)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise CountError(f"{path}: no " + ", ".join(missing))
    return {name: found[name] for name in NAMES}


def rtl_counts(path):
    text = Path(path).read_text()
    found = {}
    for parameter in NAMES.values():
        values = re.findall(rf"\bparameter\s+int\s+{parameter}\s*=\s*(\d+)", text)
        if len(values) != 1:
            raise CountError(f"{path}: {parameter} is defined {len(values)} times")
        found[parameter] = int(values[0])
    return found


def differences(bench_path, rtl_path):
    bench = bench_counts(bench_path)
    rtl = rtl_counts(rtl_path)
    return [f"{name} = {bench[name]}, {parameter} = {rtl[parameter]}"
            for name, parameter in NAMES.items() if bench[name] != rtl[parameter]]


def main():
    tally = Tally()

    try:
        found = differences(root / "benches" / "inc" / "counts.inc", root / "rtl" / "cf_seq.sv")
        tally.check("project counts agree", not found, "; ".join(found) or None)
    except (OSError, CountError) as error:
        tally.check("project counts agree", False, str(error))

    # stand-in RTL: an equal copy, and one a cycle off in one mode
    try:
        found = differences(cases / "counts_equal.inc", cases / "counts_rtl.sv")
        tally.check("equal copy passes", found == [], "; ".join(found) or None)
    except (OSError, CountError) as error:
        tally.check("equal copy passes", False, str(error))
    try:
        found = differences(cases / "counts_bw_off.inc", cases / "counts_rtl.sv")
        tally.check("one count off is found", found == [found[0]] and "ready_cycle_bw =" in found[0],
                    "; ".join(found))
    except (OSError, CountError, IndexError) as error:
        tally.check("one count off is found", False, str(error))

    # missing and garbled inputs
    for label, bench, rtl in (("missing bench file", cases / "no_such_counts.inc", cases / "counts_rtl.sv"),
                              ("count missing in the bench", cases / "counts_no_order.inc", cases / "counts_rtl.sv"),
                              ("parameter missing in the RTL", cases / "counts_equal.inc",
                               cases / "counts_no_parameter.sv")):
        try:
            differences(bench, rtl)
            tally.check(label, False, "no error")
        except (OSError, CountError) as error:
            tally.check(label, True, str(error))

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
