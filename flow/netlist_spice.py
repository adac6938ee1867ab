#!/usr/bin/env python3
# ==================================================================================================
# netlist_spice.py  Gate-level Verilog of kit cells as a SPICE subcircuit
# ==================================================================================================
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


def spef_caps(path):
    """Total capacitance of each net in farads, by its Verilog name."""
    units = {"PF": 1e-12, "FF": 1e-15}
    scale = None
    names = {}
    caps = {}
    in_map = False
    with open(path) as stream:
        text = stream.read().splitlines()
    for number, line in enumerate(text, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2] not in units:
                fail(f"{path}:{number}: capacitance unit {' '.join(words[1:])} not read")
            try:
                scale = float(words[1]) * units[words[2]]
            except ValueError:
                fail(f"{path}:{number}: capacitance unit {' '.join(words[1:])} not read")
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", words[0]) and len(words) == 2:
            names[words[0]] = words[1]
        elif words[0] == "*D_NET":
            in_map = False
            if scale is None:
                fail(f"{path}:{number}: *D_NET before *C_UNIT")
            try:
                value = float(words[2])
            except (IndexError, ValueError):
                fail(f"{path}:{number}: *D_NET without a total capacitance")
            name = net(names.get(words[1], words[1]).replace("\\", ""))
            if name in caps:
                fail(f"{path}:{number}: net {name} given twice")
            caps[name] = value * scale
        elif words[0].startswith("*") and not words[0][1:].isdigit():
            in_map = False
    if not caps:
        fail(f"{path}: no *D_NET")
    return caps


def bits(port, span):
    return [f"{port}{bit}" for bit in range(span[0], span[1] - 1, -1)] if span else [port]


def main(argv):
    parser = argparse.ArgumentParser(prog="netlist_spice.py")
    parser.add_argument("netlist")
    parser.add_argument("kit")
    parser.add_argument("supply")
    parser.add_argument("--ports")
    parser.add_argument("--spef")
    try:
        args = parser.parse_args(argv[1:])
    except SystemExit:
        fail("usage: netlist_spice.py NETLIST.v KIT_CELLS.spice SUPPLY [--ports \"NAME ...\"] [--spef FILE]")
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", open(args.netlist).read(), flags=re.S)
    kit = kit_ports(args.kit)
    supply = args.supply

    # ---- module and ports ------------------------------------------------------------------------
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
    # The flow sorts the ports, so the benches' order is given on the command line.
    order = declared
    if args.ports is not None:
        order = args.ports.split()
        if sorted(order) != sorted(declared):
            fail(f"--ports {' '.join(order)} is not the module's ports {' '.join(sorted(declared))}")
    ports = [bit for port in order for bit in bits(port, widths[port])]

    # ---- aliases ---------------------------------------------------------------------------------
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

    # ---- cells -----------------------------------------------------------------------------------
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

    # ---- wire capacitance ------------------------------------------------------------------------
    # Each net's total from the extraction is lumped to vss, coupling included, because at 2 MHz
    # the wires' RC delays are far below every cell delay.
    if args.spef:
        nodes = set(ports) | {node for line in lines[2:] for node in line.split()[1:-1]}
        lines.append(f"* wire capacitance, each net's total from {args.spef}")
        for index, (wire, farads) in enumerate(spef_caps(args.spef).items(), 1):
            node = root(wire)
            if node not in nodes:
                fail(f"{args.spef}: net {wire} is not in {args.netlist}")
            lines.append(f"cw{index} {node} vss {farads * 1e15:.4g}f")
    lines.append(f".ends {name}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
