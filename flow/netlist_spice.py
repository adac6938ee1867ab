#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# netlist_spice.py  gate-level Verilog of kit cells as a SPICE subcircuit
# ------------------------------------------------------------------------------------------------
"""usage: netlist_spice.py NETLIST.v KIT_CELLS.spice SUPPLY [--ports "NAME ..."] > OUT.sp

Each cell instance becomes an X line with its pins in the order of the kit's .subckt, VDD on the
named supply net and VSS on vss. Bus bits d[5] become d5, and `assign a = b;` joins two nets. The
subcircuit's ports are the module's, buses MSB first, then the supply and vss. With --ports they
follow the given order instead (a bus by its name), which must hold every port exactly once.
Cells without signal pins (fill cells) are written too. Anything that it can't read is an error.
"""
import argparse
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


def bits(port, span):
    return [f"{port}{bit}" for bit in range(span[0], span[1] - 1, -1)] if span else [port]


def main(argv):
    parser = argparse.ArgumentParser(prog="netlist_spice.py")
    parser.add_argument("netlist")
    parser.add_argument("kit")
    parser.add_argument("supply")
    parser.add_argument("--ports")
    try:
        args = parser.parse_args(argv[1:])
    except SystemExit:
        fail("usage: netlist_spice.py NETLIST.v KIT_CELLS.spice SUPPLY [--ports \"NAME ...\"]")
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", open(args.netlist).read(), flags=re.S)
    kit = kit_ports(args.kit)
    supply = args.supply

    # ---- Module and ports ----
    module = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module:
        fail("no module found")
    name, body = module[1], module[3]
    widths = {}
    for kind, msb, lsb, names in re.findall(r"\b(input|output)\s*(?:\[(\d+):(\d+)\])?\s*([^;]+);", body):
        for port in names.split(","):
            widths[port.strip()] = (int(msb), int(lsb)) if msb else None
    declared = [p.strip() for p in module[2].split(",")]
    for port in declared:
        if port not in widths:
            fail(f"port {port} has no direction")
    order = declared
    if args.ports is not None:
        order = args.ports.split()
        if sorted(order) != sorted(declared):
            fail(f"--ports {' '.join(order)} is not the module's ports {' '.join(sorted(declared))}")
    ports = [bit for port in order for bit in bits(port, widths[port])]

    # ---- Aliases ----
    alias = {}

    def root(n):
        while n in alias:
            n = alias[n]
        return n

    for left, right in re.findall(r"\bassign\s+([^=]+)=\s*([^;]+);", body):
        a, b = net(left), net(right)
        if re.fullmatch(r"\d+'[bh][01xz]+", b):
            fail(f"constant in 'assign {left.strip()} = {right.strip()}': map it to a tie cell")
        # Port names survive a join. Two ports joined would need a wire element.
        if root(a) in ports and root(b) in ports:
            fail(f"'assign {left.strip()} = {right.strip()}' joins two ports")
        if root(a) in ports:
            alias[root(b)] = root(a)
        else:
            alias[root(a)] = root(b)

    # ---- Cells ----
    lines = [f"* {name}: gate-level netlist of kit cells, written by flow/netlist_spice.py from {args.netlist}",
             f".subckt {name} {' '.join(ports)} {supply} vss"]
    count = 0
    for cell, instance, pins in re.findall(r"\b(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S):
        if cell not in kit:
            fail(f"{cell} is not in {args.kit}")
        given = {pin: net(value) for pin, value in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins)}
        unknown = sorted(set(given) - set(kit[cell]))
        if unknown:
            fail(f"{instance} ({cell}): pin {unknown[0]} is not in the kit's subcircuit")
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
