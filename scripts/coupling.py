#!/usr/bin/env python3
"""Coupling table of twin nets in an extracted netlist, each within 0.5 fF or 10% of its twin's."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ABSOLUTE_FF = 0.5
RELATIVE = 0.10
SHOWN_FF = 0.1

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable capacitance '{text}'")
    number, scale = match.groups()
    return float(number) * SUFFIX.get(scale.lower(), 1.0) if scale else float(number)


def read_couplings(path):
    couplings = defaultdict(float)
    nets = set()
    count = 0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            if fields and fields[0][0] in "XxMmRr":
                nets.update(field for field in fields[1:] if "=" not in field)
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor without two nodes and a value")
        first, second = (UNNAMED if node.startswith("net_") else node for node in fields[1:3])
        farads = value(fields[3])
        nets.update((first, second))
        if first != second:
            couplings[frozenset((first, second))] += farads * 1e15
            count += 1
    if count == 0:
        raise ValueError("no capacitors between two nets")
    return couplings, nets


# A half's net ends in p or n, or carries it before a trailing index (c3p0,
# r3ap_5). Magic's own names (net_...) have no twin, so they are summed.
HALF = re.compile(r"^(.*)([pn])(\d*|_\d+)$")
UNNAMED = "(unnamed)"


def twin_of(net, pairs, nets):
    if net in pairs:
        return pairs[net]
    match = HALF.match(net)
    if match:
        head, letter, tail = match.groups()
        other = head + ("n" if letter == "p" else "p") + tail
        if other in nets:
            return other
    return net


def table(couplings, nets, order, pairs, exceptions):
    rows = []
    for first, second in order:
        # nets that touch either twin, named from the first twin's side
        others = set()
        for key in couplings:
            if first in key:
                others.update(key - {first})
            if second in key:
                others.update(twin_of(net, pairs, nets) for net in key - {second})
        for other in sorted(others):
            if other in (first, second):
                continue
            mirror = twin_of(other, pairs, nets)
            mine = couplings.get(frozenset((first, other)), 0.0)
            theirs = couplings.get(frozenset((second, mirror)), 0.0)
            if max(mine, theirs) < SHOWN_FF:
                continue
            difference = mine - theirs
            met = abs(difference) <= max(ABSOLUTE_FF, RELATIVE * max(mine, theirs))
            reason = exceptions.get((first, other)) or exceptions.get((second, mirror))
            rows.append((first, second, other, mirror, mine, theirs, difference, met, reason))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", help="twin nets as A:B")
    parser.add_argument("--except", dest="exceptions", action="append", default=[],
                        help="NET:OTHER=REASON, a row that may differ")
    args = parser.parse_args()

    pairs = {}
    order = []
    for pair in args.pairs:
        first, _, second = pair.partition(":")
        if not first or not second:
            sys.exit(f"coupling: twin pair '{pair}' is not A:B")
        pairs[first], pairs[second] = second, first
        order.append((first, second))
    exceptions = {}
    for entry in args.exceptions:
        nets, _, reason = entry.partition("=")
        net, _, other = nets.partition(":")
        if not (net and other and reason):
            sys.exit(f"coupling: exception '{entry}' is not NET:OTHER=REASON")
        exceptions[(net, other)] = reason

    if not Path(args.netlist).is_file():
        sys.exit(f"coupling: no netlist {args.netlist}")
    try:
        couplings, nets = read_couplings(args.netlist)
    except ValueError as error:
        sys.exit(f"coupling: {args.netlist}: {error}")
    missing = sorted(net for net in pairs if net not in nets)
    if missing:
        sys.exit(f"coupling: {args.netlist}: no net {' '.join(missing)}")

    rows = table(couplings, nets, order, pairs, exceptions)
    failed = 0
    print(f"{'net':>8} {'to':>12} {'fF':>8}   {'twin':>8} {'to':>12} {'fF':>8} {'diff':>7}  verdict")
    for first, second, other, mirror, mine, theirs, difference, met, reason in rows:
        if met:
            verdict = "met"
        elif reason:
            verdict = f"exception: {reason}"
        else:
            verdict = "MISSED"
            failed += 1
        print(f"{first:>8} {other:>12} {mine:8.2f}   {second:>8} {mirror:>12} {theirs:8.2f} {difference:7.2f}  {verdict}")
    worst = max(rows, key=lambda row: abs(row[6]), default=None)
    if worst:
        print(f"worst_ff = {worst[6]:.3f} ({worst[0]} to {worst[2]} against {worst[1]} to {worst[3]})")
    print(f"rows = {len(rows)}, missed = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
