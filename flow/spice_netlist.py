#!/usr/bin/env python3
"""Yosys JSON of the mapped decoder to a SPICE subcircuit of sg13g2_stdcell instances."""

import argparse
import json
import os
import sys

# Subcircuit ports, buses MSB first, then the supplies
PORTS = ["clk", "rst_n", "code", "mode", "fcount", "en_m", "fl_m", "en_b", "fl_b"]
SUPPLIES = ["VDD", "VSS"]


def kit_pin_orders(path):
    orders = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def port_bit_names(name, bits):
    if len(bits) == 1:
        return [name]
    return [f"{name}_{index}" for index in range(len(bits))]


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def convert(design, top, pin_orders):
    module = design["modules"][top]
    ports = module["ports"]
    if sorted(ports) != sorted(PORTS):
        sys.exit(f"ports of {top} are {sorted(ports)}, expected {sorted(PORTS)}")

    # Port nodes
    node_of_bit = {}
    port_nodes = []
    for name in PORTS:
        bits = ports[name]["bits"]
        names = port_bit_names(name, bits)
        for bit, node in zip(bits, names):
            if not isinstance(bit, int):
                sys.exit(f"port bit {node} is tied to constant {bit!r}")
            if bit in node_of_bit:
                sys.exit(f"port bits {node_of_bit[bit]} and {node} are the same net")
            node_of_bit[bit] = node
        port_nodes += reversed(names)

    def node(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit!r} left on a cell pin (hilomap should have tied it)")
        return node_of_bit.setdefault(bit, f"n{bit}")

    # Cell instances
    instances = []
    for number, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind not in pin_orders:
            sys.exit(f"{cell_name} is a {kind}, which has no subcircuit in the kit")
        connections = cell["connections"]
        unknown = set(connections) - set(pin_orders[kind])
        if unknown:
            sys.exit(f"{cell_name} ({kind}) has pins {sorted(unknown)} that the kit does not")
        nodes = []
        for pin in pin_orders[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    sys.exit(f"{cell_name}.{pin} is {len(bits)} bits wide")
                nodes.append(node(bits[0]))
            elif cell.get("port_directions", {}).get(pin, "output") == "output":
                nodes.append(f"nc{number}_{pin}")
            else:
                sys.exit(f"input {cell_name}.{pin} is not connected")
        instances.append(wrap([f"X{number}"] + nodes + [kind]))

    header = [
        f"* {top} on sg13g2_stdcell, written by flow/spice_netlist.py from the Yosys netlist",
        "* Port order: clk rst_n code[5:0] mode fcount[5:0] en_m[14:0] fl_m[14:0] en_b[1:0] fl_b[1:0] VDD VSS",
        "",
        wrap([".subckt", top] + port_nodes + SUPPLIES),
    ]
    return "\n".join(header + instances + [f".ends {top}", ""]), len(instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by write_json")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--top", default="pa_decoder")
    parser.add_argument(
        "--cells",
        default=os.path.join(
            os.environ.get("PDK_ROOT", "/opt/pdk"),
            "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ),
        help="the kit's cell SPICE, read for its pin orders",
    )
    args = parser.parse_args()

    with open(args.json) as netlist:
        design = json.load(netlist)
    text, count = convert(design, args.top, kit_pin_orders(args.cells))
    with open(args.spice, "w") as out:
        out.write(text)
    print(f"{args.spice}: {count} cells")


if __name__ == "__main__":
    main()
