#!/usr/bin/env python3
"""Extracted netlist with every coupling that touches an inner net split into two capacitors to ground, and no net without a device."""
import argparse
import re
import sys
from pathlib import Path

# Magic writes capacitance in farads, as a plain number
FARADS = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def ground(lines, ground_net):
    """Returns the new lines and the capacitance kept, moved to ground and dropped (fF)."""
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckt) != 1:
        raise ValueError("not one .subckt line")
    ports = set(subckt[0].split()[2:])
    if ground_net not in ports:
        raise ValueError(f"no port {ground_net}")

    # Magic gives each resistor body a net of its own, with capacitors and no
    # device, which the extraction ties to ground through 1e15 ohm. The kit's
    # rppd model holds the body's capacitance to the substrate already, and
    # those ties make the matrix nearly singular, so a body's tie and its
    # capacitors to ground and to other bodies are dropped, and the rest go
    # to ground.
    wired = set(ports)
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "XxMmDdQq":
            wired.update(field for field in fields[1:] if "=" not in field)

    out = []
    kept = moved = dropped = 0.0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0][0] in "Rr" and any(net not in wired for net in fields[1:3] if net != "0"):
            continue
        if not fields or fields[0][0] not in "Cc":
            out.append(line)
            continue
        if len(fields) != 4 or not FARADS.match(fields[3]):
            raise ValueError(f"line {number}: unreadable capacitor '{line.strip()}'")
        name, first, second, value = fields
        farads = float(value)
        bodies = [net for net in (first, second) if net not in wired]
        if bodies:
            others = [net for net in (first, second) if net in wired and net != ground_net]
            if others:
                out.append(f"{name} {others[0]} {ground_net} {value}")
                moved += farads
            else:
                dropped += farads
        elif ground_net in (first, second) or (first in ports and second in ports):
            out.append(line)
            kept += farads
        else:
            out.append(f"{name}a {first} {ground_net} {value}")
            out.append(f"{name}b {second} {ground_net} {value}")
            moved += farads
    if kept + moved + dropped == 0:
        raise ValueError("no capacitors")
    return out, kept * 1e15, moved * 1e15, dropped * 1e15


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()

    if not Path(args.source).is_file():
        sys.exit(f"ground_couplings: no netlist {args.source}")
    try:
        lines, kept, moved, dropped = ground(Path(args.source).read_text().splitlines(), args.ground)
    except ValueError as error:
        sys.exit(f"ground_couplings: {args.source}: {error}")
    Path(args.target).write_text(
        f"* {Path(args.source).name} with couplings of inner nets moved to {args.ground} and resistor bodies dropped, "
        "written by scripts/ground_couplings.py\n" + "\n".join(lines) + "\n")
    print(f"kept_ff = {kept:.2f}")
    print(f"moved_ff = {moved:.2f}")
    print(f"dropped_ff = {dropped:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
