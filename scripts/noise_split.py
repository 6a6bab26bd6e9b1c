#!/usr/bin/env python3
"""Integrated output noise by device, from the log of the noise bench.

ngspice prints each device's integrated noise twice: as a device total and as
one entry per noise source of the device. For OSDI devices (PSP and rppd) the
device total reads high, so each device is summed here from its sources.
"""
import re
import sys

LINE = re.compile(r"^onoise_total(?:_(?P<name>.+?))? = (?P<value>\S+)\s*$")


def split(lines):
    total = None
    entries = {}
    for line in lines:
        match = LINE.match(line)
        if not match:
            continue
        value = float(match.group("value"))
        if match.group("name") is None:
            total = value
        else:
            entries[match.group("name")] = value
    if total is None:
        raise ValueError("no onoise_total line")

    devices = [name for name in entries if not any(
        name.startswith(other + "_") for other in entries if other != name)]
    shares = {}
    for device in devices:
        sources = [value for name, value in entries.items() if name.startswith(device + "_")]
        if not sources:
            raise ValueError(f"device {device} has no noise sources")
        shares[device] = sum(value * value for value in sources) ** 0.5

    covered = sum(value * value for value in shares.values()) ** 0.5
    if abs(covered - total) > 0.02 * total:
        raise ValueError(f"device shares add to {covered:.4g} V against a total of {total:.4g} V")
    return total, shares


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: noise_split.py RUN_LOG")
    with open(sys.argv[1]) as handle:
        try:
            total, shares = split(handle)
        except ValueError as error:
            sys.exit(f"noise_split: {error}")
    print(f"total {total * 1e6:.2f} uVrms")
    for device, value in sorted(shares.items(), key=lambda item: -item[1]):
        if value >= 0.01 * total:
            print(f"{device} {value * 1e6:.2f} uVrms {100 * value * value / total / total:.1f} %")


if __name__ == "__main__":
    main()
