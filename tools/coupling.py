#!/usr/bin/env python3
"""Coupling capacitance from the hold cell's moving nets to its held tail node.

    coupling.py [NETLIST] [--cell hold] [--node VHOLD] [--nets NET ...]

Reads the extracted cell in NETLIST (by default $SIGNOFF_DIR/cells.spice, the
netlist that signoff simulates) and prints, in fF, the capacitance between the
node and each net as "vhold_coupling_NET_ff = value", then their total.
"""
import argparse
import os
import re
import sys

# nets that move between the switches' opening and the end of hold
MOVING = ["STR", "str_bar", "strobe", "delay1", "delay2", "delay3", "delayed",
          "sample", "sample_bar", "sample_stack", "loop", "loop_bar", "loop_stack", "preset_bar", "preset_stack",
          "replica_gate", "VREP"]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    number, suffix = match.groups()
    scale = SUFFIXES.get(suffix[:1].lower(), 1.0) if suffix else 1.0
    if suffix.lower().startswith("meg"):
        scale = 1e6
    return float(number) * scale


def subcircuit(lines, cell):
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
            continue
        if body is not None:
            if words[0].lower() == ".ends":
                return body
            body.append(words)
    if body is None:
        raise NetlistError(f"no subcircuit {cell}")
    raise NetlistError(f"subcircuit {cell} has no .ends")


def couplings(lines, cell, node, nets):
    found = {net: 0.0 for net in nets}
    capacitors = 0
    for words in subcircuit(lines, cell):
        if not words[0][0] in "cC" or len(words) < 4:
            continue
        capacitors += 1
        first, second = words[1], words[2]
        if node not in (first, second):
            continue
        other = second if first == node else first
        if other in found:
            found[other] += value(words[3])
    if capacitors == 0:
        raise NetlistError(f"{cell} has no capacitors, so it is not an extracted netlist")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?")
    parser.add_argument("--cell", default="hold")
    parser.add_argument("--node", default="VHOLD")
    parser.add_argument("--nets", nargs="+", default=MOVING)
    args = parser.parse_args(argv)

    path = args.netlist or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cells.spice")
    try:
        with open(path) as file:
            lines = file.read().splitlines()
        found = couplings(lines, args.cell, args.node, args.nets)
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    prefix = args.node.lower()
    for net, farads in found.items():
        print(f"{prefix}_coupling_{net.lower()}_ff = {farads * 1e15:.6g}")
    print(f"{prefix}_coupling_total_ff = {sum(found.values()) * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
