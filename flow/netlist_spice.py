#!/usr/bin/env python3
"""Writes a gate-level Verilog netlist of kit standard cells as a SPICE subcircuit.

usage: netlist_spice.py NETLIST.v KIT_CELLS.spice SUPPLY > OUT.sp

Each cell instance becomes an X line with its pins in the order of the kit's .subckt, VDD on the
named supply net and VSS on vss; bus bits d[5] become d5; an `assign a = b;` joins two nets. The
subcircuit's ports are the module's, bits written out MSB first, then the supply and vss. Anything
that it can't read (a cell the kit lacks, an unconnected pin, a statement it doesn't know) is an error.
"""
import re
import sys


def fail(text):
    sys.exit(f"netlist_spice: error: {text}")


def net(name):
    name = name.strip().lstrip("\\")
    match = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[(\d+)\]", name)
    return f"{match[1]}{match[2]}" if match else name


def kit_ports(path):
    ports = {}
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def main(argv):
    if len(argv) != 4:
        fail("usage: netlist_spice.py NETLIST.v KIT_CELLS.spice SUPPLY")
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", open(argv[1]).read(), flags=re.S)
    kit = kit_ports(argv[2])
    supply = argv[3]
    module = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module:
        fail("no module found")
    name, body = module[1], module[3]
    widths = {}
    for kind, msb, lsb, names in re.findall(r"\b(input|output)\s*(?:\[(\d+):(\d+)\])?\s*([^;]+);", body):
        for port in names.split(","):
            widths[port.strip()] = (int(msb), int(lsb)) if msb else None
    ports = []
    for port in (p.strip() for p in module[2].split(",")):
        if port not in widths:
            fail(f"port {port} has no direction")
        span = widths[port]
        ports += [f"{port}{bit}" for bit in range(span[0], span[1] - 1, -1)] if span else [port]
    alias = {}

    def root(n):
        while n in alias:
            n = alias[n]
        return n

    for left, right in re.findall(r"\bassign\s+([^=]+)=\s*([^;]+);", body):
        a, b = net(left), net(right)
        if re.fullmatch(r"\d+'[bh][01xz]+", b):
            fail(f"constant in 'assign {left.strip()} = {right.strip()}': map it to a tie cell")
        # keep port names as the surviving name; two ports joined would need a wire element
        if root(a) in ports and root(b) in ports:
            fail(f"'assign {left.strip()} = {right.strip()}' joins two ports")
        if root(a) in ports:
            alias[root(b)] = root(a)
        else:
            alias[root(a)] = root(b)
    lines = [f"* {name}: gate-level netlist of kit cells, written by flow/netlist_spice.py from {argv[1]}",
             f".subckt {name} {' '.join(ports)} {supply} vss"]
    count = 0
    for cell, instance, pins in re.findall(r"\b(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S):
        if cell not in kit:
            fail(f"{cell} is not in {argv[2]}")
        given = {pin: net(value) for pin, value in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins)}
        nodes = []
        for pin in kit[cell]:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in given and given[pin]:
                nodes.append(root(given[pin]))
            else:
                fail(f"{instance} ({cell}): pin {pin} unconnected")
        count += 1
        lines.append(f"x{count} {' '.join(nodes)} {cell}")
    statements = [s.strip().split()[0] for s in body.split(";") if s.strip()]
    unknown = [s for s in statements if s not in ("input", "output", "wire", "assign") and not s.startswith("sg13g2_")]
    if unknown:
        fail(f"statements it does not read: {sorted(set(unknown))[:5]}")
    if not count:
        fail("no cell instance")
    lines.append(f".ends {name}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
