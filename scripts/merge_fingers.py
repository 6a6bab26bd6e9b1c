#!/usr/bin/env python3
"""Merges parallel MOS fingers of an extracted netlist: merge_fingers.py IN OUT."""
import re
import sys
from pathlib import Path

# Magic writes every finger of a multi-finger device as its own instance, so
# the drawn op-amp carries nearly eight times the schematic's MOS count and
# the macro transients run past their time-out. Fingers with the same gate,
# bulk, length and pair of channel nets are one device with nf fingers, as in
# the schematic. The kit's subcircuit takes w as the total width and as, ad,
# ps, pd as totals when they are given, so those add. A finger drawn with
# source and drain the other way round adds its source area to the drain and
# the other way round. Wiring capacitors and every other line pass through
# unchanged.

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class MergeError(Exception):
    pass


def number(text, line):
    match = VALUE.match(text)
    if not match:
        raise MergeError(f"cannot read the value {text!r} in: {line}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    fields = line.split()
    nets, model = fields[1:5], fields[5]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unexpected field {field!r} in: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"no {key} in: {line}")
    return fields[0], nets, model, params


def merge(lines):
    out = []
    groups = {}
    devices = 0
    in_subckt = False
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            in_subckt = True
        if not (in_subckt and fields and fields[0][:1] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS):
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parse_mos(line)
        devices += 1
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
        key = (model, gate, bulk, frozenset((drain, source)), fixed)
        if key not in groups:
            totals = {k: number(params[k], line) for k in SUMMED if k in params}
            totals.setdefault("ng", 1.0)
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "fixed": fixed, "totals": totals}
            out.append(key)
            continue
        group = groups[key]
        swapped = group["nets"][0] != drain
        for k in SUMMED:
            if k == "ng":
                group["totals"]["ng"] += number(params.get("ng", "1"), line)
                continue
            if k not in params:
                if k in group["totals"]:
                    raise MergeError(f"{name} lacks {k}, which other fingers give")
                continue
            target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(k, k) if swapped else k
            if target not in group["totals"]:
                raise MergeError(f"{name} gives {k}, which the first finger lacks")
            group["totals"][target] += number(params[k], line)

    if not in_subckt:
        raise MergeError("no .subckt in the netlist")
    if devices == 0:
        raise MergeError("no MOS device in the netlist")

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        totals = group["totals"]
        parts = [group["name"], *group["nets"], group["model"]]
        for k in SUMMED:
            if k in totals:
                value = totals[k]
                if k == "ng":
                    parts.append(f"ng={int(round(value))}")
                elif k in ("w", "ps", "pd"):
                    parts.append(f"{k}={value / 1e-6:.6g}u")
                else:
                    parts.append(f"{k}={value / 1e-12:.6g}p")
        parts += [f"{k}={v}" for k, v in group["fixed"]]
        text.append(" ".join(parts))
    return text, devices, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    try:
        lines = Path(argv[1]).read_text().splitlines()
        text, before, after = merge(lines)
    except (OSError, UnicodeDecodeError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text("\n".join(text) + "\n")
    print(f"mos_before = {before}")
    print(f"mos_after = {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
