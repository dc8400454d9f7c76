#!/usr/bin/env python3
"""Write Yosys's JSON netlist of le_ctrl as a SPICE subcircuit of the kit's standard cells.

Pins of each cell are taken in the order of the kit's SPICE subcircuit. Constants come from
tie cells, and each output leaves through a sg13g2_buf_1 so that its level and edges are the
cell library's at the corner's supply; a routed netlist (--routed) has its own output
drivers and is written as it is.
"""

import argparse
import json
import os
import re
import sys

PORTS = ["clk", "rst_n", "en", "sel", "bias_ok", "run", "track", "s200", "s50", "msel", "ready", "slew"]
SUPPLIES = ["VDD", "VSS"]
TIE = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}
OUTPUT_BUFFER = "sg13g2_buf_1"


def read_cell_pins(path):
    """Pin order of every subcircuit in the kit's SPICE library."""
    pins = {}
    name = None
    with open(path) as library:
        for line in library:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                pins[name] = words[2:]
            elif words[0] == "+" and name is not None:
                pins[name].extend(words[1:])
            else:
                name = None
    return pins


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    # a bare number such as Yosys's _0_ would be SPICE's ground
    return f"n_{name}" if name[:1].isdigit() else name


def convert(netlist, cell_pins, top, routed=False):
    module = netlist["modules"][top]
    ports = module["ports"]
    missing = [p for p in PORTS if p not in ports]
    if missing:
        sys.exit(f"gates_to_spice: ports missing from {top}: {', '.join(missing)}")

    # Net of every bit: inputs by their pin name, outputs inside the buffers by name_logic
    net = {}
    for port in PORTS:
        bits = ports[port]["bits"]
        if len(bits) != 1:
            sys.exit(f"gates_to_spice: port {port} is not one bit")
        bit = bits[0]
        if ports[port]["direction"] == "input" or routed:
            net[bit] = port.upper()
        elif bit not in net:
            net[bit] = f"{port}_logic"
    for name, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in net:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                net[bit] = spice_name(name) + suffix if not info.get("hide_name") else f"n{bit}"

    lines = []
    ties = {}
    floating = 0

    def node(bit):
        if isinstance(bit, int):
            return net[bit]
        if bit in TIE:
            if bit not in ties:
                cell, pin = TIE[bit]
                ties[bit] = f"tie_{cell.split('_')[-1]}"
                order = [ties[bit] if p == pin else p for p in cell_pins[cell]]
                lines.append(f"X{ties[bit]} {' '.join(order)} {cell}")
            return ties[bit]
        sys.exit(f"gates_to_spice: undefined bit '{bit}' in the netlist")

    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"gates_to_spice: {kind} is not a cell of the kit's SPICE library")
        connections = cell["connections"]
        extra = set(connections) - set(cell_pins[kind])
        if extra:
            sys.exit(f"gates_to_spice: {kind} has no pin {', '.join(sorted(extra))}")
        order = []
        for pin in cell_pins[kind]:
            if pin in SUPPLIES:
                order.append(pin)
            elif pin in connections:
                order.append(node(connections[pin][0]))
            else:
                floating += 1
                order.append(f"open_{floating}")
        label = spice_name(name) if not name.startswith("$") else f"{kind.replace('sg13g2_', '')}_{count}"
        lines.append(f"X{label} {' '.join(order)} {kind}")

    for port in PORTS:
        if ports[port]["direction"] != "output" or routed:
            continue
        inner = node(ports[port]["bits"][0])
        pins = {"A": inner, "X": port.upper()}
        order = [pins.get(p, p) for p in cell_pins[OUTPUT_BUFFER]]
        lines.append(f"Xout_{port} {' '.join(order)} {OUTPUT_BUFFER}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="le_ctrl")
    parser.add_argument("--routed", action="store_true", help="no output buffers added")
    parser.add_argument(
        "--cells",
        default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
        help="the kit's standard cell SPICE library")
    args = parser.parse_args()

    with open(args.netlist) as source:
        netlist = json.load(source)
    cell_pins = read_cell_pins(args.cells)
    lines = convert(netlist, cell_pins, args.top, args.routed)
    pins = " ".join(p.upper() for p in PORTS) + " " + " ".join(SUPPLIES)
    with open(args.output, "w") as out:
        out.write(f"* {args.top} on the kit's standard cells, written by rtl/gates_to_spice.py "
                  f"from {os.path.basename(args.netlist)}\n")
        out.write(f".subckt {args.top} {pins}\n")
        out.write("\n".join(lines) + "\n")
        out.write(f".ends {args.top}\n")


if __name__ == "__main__":
    main()
