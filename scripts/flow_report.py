#!/usr/bin/env python3
"""Figures of the flow bench from the reports that scripts/flow_sta.tcl writes."""

import argparse
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
ROUTING_COUNTS = ("drc_markers", "antenna_violations", "unrouted_nets")

NUMBER = r"-?\d+(?:\.\d+)?"
HEADER = re.compile(r"^flow report cf_seq (\S+)$")
SECTION = re.compile(r"^== (.+)$")
COUNT = re.compile(r"^(\w+) (\d+)$")
PATH_FIELD = re.compile(r"^(Startpoint|Endpoint|Path Group): \S.*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
COLUMNS = re.compile(r"^\s*Delay\s+Time\s+Description$")
RULE = re.compile(r"^-+$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$")
TOTAL = re.compile(rf"^\s*({NUMBER})\s+data (arrival|required) time$")
STEP = re.compile(rf"^\s*{NUMBER}(?:\s+{NUMBER})?(?:\s+\S.*)?$")

# printed slacks carry four decimals
TOLERANCE = 0.0015


class ReportError(Exception):
    pass


def split_sections(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    if not lines:
        raise ReportError(f"{path}: empty")
    header = HEADER.match(lines[0])
    if not header or header.group(1) not in CORNERS:
        raise ReportError(f"{path}:1: not a flow report header: {lines[0]!r}")

    sections = []
    for number, line in enumerate(lines[1:], start=2):
        section = SECTION.match(line)
        if section:
            sections.append((section.group(1), number, []))
        elif not sections:
            raise ReportError(f"{path}:{number}: text ahead of the first section: {line!r}")
        else:
            sections[-1][2].append((number, line))
    return header.group(1), sections


def read_counts(path, lines):
    counts = {}
    for number, line in lines:
        if not line.strip():
            continue
        match = COUNT.match(line)
        if not match or match.group(1) not in ROUTING_COUNTS:
            raise ReportError(f"{path}:{number}: unknown routing line {line!r}")
        if match.group(1) in counts:
            raise ReportError(f"{path}:{number}: {match.group(1)} given twice")
        counts[match.group(1)] = int(match.group(2))
    missing = [name for name in ROUTING_COUNTS if name not in counts]
    if missing:
        raise ReportError(f"{path}: routing section lacks {', '.join(missing)}")
    return counts


def read_paths(path, lines, kind):
    """Worst slack of one report_checks section, every path checked."""
    slacks = []
    path_type = arrival = required = None
    for number, line in lines:
        where = f"{path}:{number}"
        if line.strip() == "No paths found.":
            raise ReportError(f"{where}: no {kind} path reported")
        if not line.strip() or PATH_FIELD.match(line) or COLUMNS.match(line) or RULE.match(line):
            continue
        match = PATH_TYPE.match(line)
        if match:
            if match.group(1) != kind:
                raise ReportError(f"{where}: path type {match.group(1)} in a {kind} section")
            path_type, arrival, required = match.group(1), None, None
            continue
        match = TOTAL.match(line)
        if match:
            value = float(match.group(1))
            if match.group(2) == "arrival" and arrival is None:
                arrival = value
            elif match.group(2) == "required":
                required = value
            continue
        match = SLACK.match(line)
        if match:
            if path_type is None or arrival is None or required is None:
                raise ReportError(f"{where}: slack without a whole path ahead of it")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{where}: slack {slack} marked {match.group(2)}")
            expected = required - arrival if kind == "max" else arrival - required
            if abs(slack - expected) > TOLERANCE:
                raise ReportError(f"{where}: slack {slack} but arrival {arrival} and required {required}")
            slacks.append(slack)
            path_type = None
            continue
        if "slack" in line or not STEP.match(line):
            raise ReportError(f"{where}: unparsed line {line!r}")
    if path_type is not None:
        raise ReportError(f"{path}: last {kind} path has no slack")
    if not slacks:
        raise ReportError(f"{path}: no {kind} path reported")
    return min(slacks)


def read_reports(paths):
    counts = None
    slacks = {}
    for path in paths:
        corner, sections = split_sections(path)
        for name, number, lines in sections:
            if name == "routing":
                if counts is not None:
                    raise ReportError(f"{path}:{number}: a second routing section")
                counts = read_counts(path, lines)
                continue
            words = name.split()
            if len(words) != 2 or words[0] not in CHECKS or words[1] != corner:
                raise ReportError(f"{path}:{number}: unknown section {name!r} in the {corner} report")
            if tuple(words) in slacks:
                raise ReportError(f"{path}:{number}: section {name!r} given twice")
            slacks[tuple(words)] = read_paths(path, lines, CHECKS[words[0]])

    if counts is None:
        raise ReportError("no routing section")
    missing = [f"{check} {corner}" for corner in CORNERS for check in CHECKS if (check, corner) not in slacks]
    if missing:
        raise ReportError(f"no section {', '.join(missing)}")
    return counts, slacks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", nargs="+")
    args = parser.parse_args()

    try:
        counts, slacks = read_reports(args.reports)
    except ReportError as error:
        sys.exit(f"flow_report: {error}")

    print(f"route_violations = {sum(counts.values())}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {min(slacks[(check, corner)] for check in CHECKS):.4f}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_{corner}_ns = {slacks[(check, corner)]:.4f}")
    for name in ROUTING_COUNTS:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    main()
