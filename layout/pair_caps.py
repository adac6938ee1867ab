#!/usr/bin/env python3
# ==================================================================================================
# pair_caps.py  Extracted capacitance of the core's differential pairs
# ==================================================================================================
"""usage: pair_caps.py EXTRACTED.spice [--cell NAME] [--gds GDS] [--schematic SPICE]
                    [--command TEXT] [--readme README.md]

A net's capacitance is the sum of every extracted capacitor with a terminal on it, to the
substrate and supplies and to every other net alike. The coupling between the two nets of a
pair counts in both. The difference is given in fF and in percent of the pair's mean."""
import argparse
import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import doc_block  # noqa: E402
import run_stamp  # noqa: E402

BEGIN = "<!-- layout: begin -->"
END = "<!-- layout: end -->"
AIM_FF = 2.0
AIM_PCT = 5.0

# named pairs: label, net of side a, net of side b
PAIRS = [
    ("inp / inn",   "inp",       "inn"),
    ("outp / outn", "outp",      "outn"),
    ("fbp / fbn",   "fbp",       "fbn"),
    ("l1p / l1n",   "l1p",       "l1n"),
    ("x2p / x2n",   "xamp_x2p",  "xamp_x2n"),
    ("za / zb",     "xamp_za",   "xamp_zb"),
    ("cpa / cpb",   "xamp_cpa",  "xamp_cpb"),
    ("f8a / f8b",   "xfba_f8",   "xfbb_f8"),
    ("s3a / s3b",   "xfba_s3",   "xfbb_s3"),
    ("s2a / s2b",   "xfba_s2",   "xfbb_s2"),
    ("s1a / s1b",   "xfba_s1",   "xfbb_s1"),
    ("g3b a / b",   "xfba_g3b",  "xfbb_g3b"),
    ("g2b a / b",   "xfba_g2b",  "xfbb_g2b"),
    ("g1b a / b",   "xfba_g1b",  "xfbb_g1b"),
    ("g0b a / b",   "xfba_g0b",  "xfbb_g0b"),
]

# Inner nodes of resistor strings, which the extraction leaves unnamed: prefix, count, and each
# side's ends. Node k is the k-th from the first end.
CHAINS = [
    ("f",     7, ("inp", "xfba_f8"), ("inn", "xfbb_f8")),
    ("sense", 5, ("outp", "xamp_scm"), ("outn", "xamp_scm")),
]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PairError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*",
                         text.strip().lower())
    if not match:
        raise PairError(f"{text!r} is no number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# ---- Reading -------------------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise PairError(f"{path}: {error.strerror}") from None


def read(path, cell):
    """Capacitors [(a, b, farad)] and devices [(name, model, terminals)] of one subcircuit."""
    text = read_text(path)
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    capacitors, devices, inside, found = [], [], False, False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        try:
            if head.startswith("c"):
                if len(fields) < 4:
                    raise PairError("short capacitor")
                capacitors.append((fields[1], fields[2], value(fields[3])))
            elif head.startswith("x"):
                plain = [f for f in fields[1:] if "=" not in f]
                if len(plain) < 2:
                    raise PairError("short instance")
                devices.append((fields[0], plain[-1], plain[:-1]))
            elif head.startswith("r"):
                if len(fields) < 4:
                    raise PairError("short resistor")
                value(fields[3])
            else:
                raise PairError("unparsed line")
        except PairError as error:
            raise PairError(f"{path}:{number}: {error}: {line.strip()}") from None
    if not found:
        raise PairError(f"{path}: no subcircuit {cell}")
    if not capacitors:
        raise PairError(f"{path}: {cell} holds no capacitor")
    return capacitors, devices


def totals(capacitors):
    total = defaultdict(float)
    for a, b, farad in capacitors:
        total[a] += farad
        if b != a:
            total[b] += farad
    return total


# ---- Resistor strings ----------------------------------------------------------------------------

def chain(devices, start, end):
    """Inner nodes of the rhigh string from start to end, in order. An inner node joins exactly
    two rhigh ends and nothing else."""
    pieces, ends, uses = {}, defaultdict(list), defaultdict(int)
    for name, model, terminals in devices:
        if model == "rhigh":
            if len(terminals) != 3:
                raise PairError(f"{name}: rhigh with {len(terminals)} terminals")
            pieces[name] = terminals[:2]
            for net in terminals[:2]:
                ends[net].append(name)
        for net in terminals:
            uses[net] += 1
    inner = {net for net, names in ends.items() if len(names) == 2 and uses[net] == 2}

    found = []
    for first in ends.get(start, []):
        path, net, piece = [], start, first
        while True:
            a, b = pieces[piece]
            net = b if a == net else a
            if net == end:
                found.append(path)
                break
            if net not in inner or net in path:
                break
            path.append(net)
            piece = next(name for name in ends[net] if name != piece)
    if len(found) != 1:
        raise PairError(f"{len(found)} rhigh strings from {start} to {end}")
    return found[0]


def pairs(devices, named=PAIRS, chains=CHAINS):
    """Every pair as (label, net a, net b)."""
    listed = list(named)
    for prefix, count, side_a, side_b in chains:
        nodes_a, nodes_b = chain(devices, *side_a), chain(devices, *side_b)
        for nodes, side in ((nodes_a, side_a), (nodes_b, side_b)):
            if len(nodes) != count:
                raise PairError(f"string {side[0]} to {side[1]}: {len(nodes)} inner nodes, not {count}")
        for k, (a, b) in enumerate(zip(nodes_a, nodes_b), 1):
            listed.append((f"{prefix}{k}a / {prefix}{k}b", a, b))
    return listed


# ---- Counts --------------------------------------------------------------------------------------

def drawn_devices(devices):
    """(instances, dummies): a dummy has its ends or all its channel terminals on one net."""
    dummies = 0
    for _, model, terminals in devices:
        ends = terminals[:2] if model == "rhigh" else terminals[:3] if len(terminals) > 3 else terminals
        dummies += len(set(ends)) == 1
    return len(devices), dummies


def schematic_devices(path, cell):
    """Devices of the flattened subcircuit."""
    text = read_text(path)
    bodies, current = {}, None
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        if fields[0].lower() == ".subckt":
            current = bodies.setdefault(fields[1], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            plain = [f for f in fields[1:] if "=" not in f]
            current.append(plain[-1] if fields[0].lower().startswith("x") else "")

    def count(name, depth=0):
        if name not in bodies or depth > 10:
            raise PairError(f"{path}: no subcircuit {name}")
        return sum(count(model, depth + 1) if model in bodies else 1 for model in bodies[name])
    return count(cell)


def area(gds):
    import klayout.db as db
    if not os.path.isfile(gds):
        raise PairError(f"{gds}: missing")
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


# ---- Table ---------------------------------------------------------------------------------------

def measure(capacitors, devices, named=PAIRS, chains=CHAINS):
    """[(label, net a, net b, fF a, fF b, difference fF, difference %, within aim)]"""
    total = totals(capacitors)
    rows = []
    for label, a, b in pairs(devices, named, chains):
        for net in (a, b):
            if total.get(net, 0.0) <= 0.0:
                raise PairError(f"net {net} has no extracted capacitance")
        ca, cb = total[a] * 1e15, total[b] * 1e15
        difference = ca - cb
        percent = 100.0 * abs(difference) / ((ca + cb) / 2.0)
        rows.append((label, a, b, ca, cb, difference, percent,
                     abs(difference) <= AIM_FF or percent <= AIM_PCT))
    return rows


def table(rows, source, record, area_um2=None, counts=None):
    lines = ["The table gives the extracted capacitance of each differential pair of the drawn core. A "
             "net's capacitance is the sum of every extracted capacitor on it, to the substrate, the "
             "supplies and the other nets, the pair's own coupling counted on both. The difference is "
             "given in percent of the pair's mean, and the aim is 5% or 2 fF.",
             "",
             "| pair | net a | net b | a (fF) | b (fF) | a − b (fF) | difference (%) | within 5% or 2 fF |",
             "|---|---|---|---|---|---|---|---|"]
    for label, a, b, ca, cb, difference, percent, met in rows:
        lines.append(f"| {label} | {a} | {b} | {ca:.2f} | {cb:.2f} | {difference:+.2f} | {percent:.1f} | "
                     f"{'yes' if met else 'no'} |")
    missed = sum(not row[-1] for row in rows)
    largest = max(rows, key=lambda row: abs(row[5]))
    relative = max(rows, key=lambda row: row[6])
    lines.append("")
    lines.append(f"{len(rows)} pairs, {missed} outside the aim. The largest difference is "
                 f"{largest[5]:+.2f} fF ({largest[0]}, {largest[6]:.1f}%), the largest in percent "
                 f"{relative[6]:.1f}% ({relative[0]}, {relative[5]:+.2f} fF).")
    if area_um2 is not None or counts is not None:
        parts = []
        if area_um2 is not None:
            parts.append(f"area {area_um2:,.0f} um^2 (bounding box)")
        if counts is not None:
            schematic, drawn, dummies = counts
            parts.append(f"{schematic} schematic devices, drawn as {drawn} instances (each finger "
                         f"and resistor piece counted) of which {dummies} are dummies")
        lines.append("The core: " + ", ".join(parts) + ".")
    lines.append("")
    lines.append(f"Run: {record}, extracted layout ({source}).")
    return lines


def write_readme(path, lines):
    try:
        doc_block.rewrite(path, BEGIN, END, "\n".join(lines))
    except doc_block.BlockError as error:
        raise PairError(str(error)) from None


def main(argv):
    parser = argparse.ArgumentParser(prog="pair_caps.py")
    parser.add_argument("extracted")
    parser.add_argument("--cell", default="gurmic_tia")
    parser.add_argument("--gds")
    parser.add_argument("--schematic")
    parser.add_argument("--stamp", required=True, help="the run's folder, stamped by benches/run_stamp.py")
    parser.add_argument("--readme")
    args = parser.parse_args(argv[1:])
    try:
        record = run_stamp.words(run_stamp.read(args.stamp))
        capacitors, devices = read(args.extracted, args.cell)
        rows = measure(capacitors, devices)
        area_um2 = area(args.gds) if args.gds else None
        counts = None
        if args.schematic:
            counts = (schematic_devices(args.schematic, args.cell), *drawn_devices(devices))
        lines = table(rows, args.extracted, record, area_um2, counts)
        print("\n".join(lines))
        if args.readme:
            write_readme(args.readme, lines)
    except (PairError, run_stamp.StampError, OSError) as error:
        sys.exit(f"pair_caps: error: {error}")


if __name__ == "__main__":
    main(sys.argv)
