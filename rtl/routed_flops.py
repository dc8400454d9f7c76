#!/usr/bin/env python3
"""Write the flip-flop outputs of a routed le_ctrl netlist as the bench's `flops` vector."""

import re
import sys

FLOP = re.compile(r"^\s*(sg13g2_dfr\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
Q_PIN = re.compile(r"\.Q\(\s*(\\\S+\s|[\w\[\]]+)\s*\)")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: routed_flops.py 6_final.v routed_flops.svh")
    text = open(sys.argv[1]).read()
    nets = []
    for _kind, name, pins in FLOP.findall(text):
        found = Q_PIN.search(pins)
        if not found:
            sys.exit(f"routed_flops: {name} has no Q")
        net = found.group(1).strip()
        nets.append(f"dut.{net} " if net.startswith("\\") else f"dut.{net}")
    # the bank's three (sg13g2_sdfbbp_1) follow SEL in sleep and are watched through the pins
    if len(nets) != 17:
        sys.exit(f"routed_flops: {len(nets)} flip-flops, not the 17 of le_ctrl")
    with open(sys.argv[2], "w") as out:
        out.write(f"// the {len(nets)} flip-flops of {sys.argv[1]}, written by rtl/routed_flops.py\n")
        out.write(f"wire [{len(nets) - 1}:0] flops = {{\n  " + ",\n  ".join(nets) + "};\n")


if __name__ == "__main__":
    main()
