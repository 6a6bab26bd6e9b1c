#!/usr/bin/env python3
"""Extracted netlist with every coupling that touches an inner net split into two capacitors to ground."""
import argparse
import re
import sys
from pathlib import Path

# Magic writes capacitance in farads, as a plain number
FARADS = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def ground(lines, ground_net):
    """Returns the new lines and the capacitance kept between ports, moved to ground and in all (fF)."""
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckt) != 1:
        raise ValueError("not one .subckt line")
    ports = set(subckt[0].split()[2:])
    if ground_net not in ports:
        raise ValueError(f"no port {ground_net}")

    out = []
    kept = moved = 0.0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            out.append(line)
            continue
        if len(fields) != 4 or not FARADS.match(fields[3]):
            raise ValueError(f"line {number}: unreadable capacitor '{line.strip()}'")
        name, first, second, value = fields
        farads = float(value)
        if ground_net in (first, second) or (first in ports and second in ports):
            out.append(line)
            kept += farads
        else:
            out.append(f"{name}a {first} {ground_net} {value}")
            out.append(f"{name}b {second} {ground_net} {value}")
            moved += farads
    if kept + moved == 0:
        raise ValueError("no capacitors")
    return out, kept * 1e15, moved * 1e15


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()

    if not Path(args.source).is_file():
        sys.exit(f"ground_couplings: no netlist {args.source}")
    try:
        lines, kept, moved = ground(Path(args.source).read_text().splitlines(), args.ground)
    except ValueError as error:
        sys.exit(f"ground_couplings: {args.source}: {error}")
    Path(args.target).write_text(
        f"* {Path(args.source).name} with couplings of inner nets moved to {args.ground}, "
        "written by scripts/ground_couplings.py\n" + "\n".join(lines) + "\n")
    print(f"kept_ff = {kept:.2f}")
    print(f"moved_ff = {moved:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
