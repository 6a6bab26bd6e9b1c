#!/usr/bin/env python3
"""Write a yosys JSON netlist of kit cells as a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")


def kit_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                orders[words[1]] = words[2:]
    return orders


def scalar(name, index, width):
    return name if width == 1 else f"{name}{index}"


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def reference_ports(path, top, supply):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == top:
                return [word for word in words[2:] if word not in supply]
    raise ValueError(f"{path} has no subcircuit {top}")


def convert(design, top, orders, supply, port_order=None):
    module = design["modules"][top]
    names = {}

    # Ports keep their own names, one node a bit
    ports = []
    for port, info in module["ports"].items():
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int):
                raise ValueError(f"port {port}[{index}] is tied to {bit}")
            if bit in names:
                raise ValueError(f"port {port}[{index}] shares a net with {names[bit]}")
            names[bit] = scalar(port, index, width)
            ports.append(names[bit])
    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise ValueError(f"ports {' '.join(ports)} differ from {' '.join(port_order)}")
        ports = port_order

    # Internal nets take a public name where yosys kept one
    taken = set(names.values()) | set(supply)
    for net, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            if info.get("hide_name", 0):
                name = f"n{bit}"
            else:
                name = node(net if width == 1 else f"{net}_{index}")
            while name in taken:
                name += "_"
            taken.add(name)
            names[bit] = name

    lines = [f".subckt {top} {' '.join(ports)} {' '.join(supply)}"]
    count = 0
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            raise ValueError(f"cell {cell_name} is {kind}, which the kit netlist lacks")
        pins = orders[kind]
        connections = cell["connections"]
        signal_pins = [pin for pin in pins if pin not in SUPPLIES]
        if sorted(signal_pins) != sorted(connections):
            raise ValueError(f"cell {cell_name} ({kind}) has pins {sorted(connections)}, kit has {signal_pins}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(supply[SUPPLIES.index(pin)])
                continue
            bits = connections[pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise ValueError(f"cell {cell_name} pin {pin} is tied to {bits}")
            nodes.append(names[bits[0]])
        count += 1
        label = str(count) if cell_name.startswith("$") else node(cell_name.lstrip("\\"))
        lines.append(f"X{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="cf_seq")
    parser.add_argument("--supply", nargs=2, default=["vdd", "vss"])
    parser.add_argument("--ports-like", help="netlist whose subcircuit gives the port order")
    parser.add_argument("--title", default="synthesised to sg13g2_stdcell")
    args = parser.parse_args()

    with open(args.json) as handle:
        design = json.load(handle)
    try:
        port_order = None
        if args.ports_like:
            port_order = reference_ports(args.ports_like, args.top, args.supply)
        lines = convert(design, args.top, kit_pin_orders(args.kit_spice), args.supply, port_order)
    except (KeyError, ValueError, OSError) as error:
        sys.exit(f"spice_netlist: {error}")

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top}, {args.title}\n")

        # signoff supplies kit cells only to the deck itself, not to a netlist
        # that it includes as it is, so the cells come in here.
        handle.write(f".include {os.path.abspath(args.kit_spice)}\n")
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
