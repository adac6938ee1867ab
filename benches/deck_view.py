# ==================================================================================================
# deck_view.py  View of a figure, read from the run that made it
# ==================================================================================================
import os
import re

import values_table

EXTRACTED = "extracted"
SCHEMATIC = "schematic"

# A command bench has no deck; what it runs fixes its view.
COMMAND_VIEWS = {"model": "model", "logic": "RTL", "flow": "routed"}

# signoff's netlist column says "layout" only when every cell of the run is extracted, and
# "schematic" when any one is not, so "schematic" fits both views of a deck.
NETLIST_FITS = {"layout": {EXTRACTED}, "schematic": {EXTRACTED, SCHEMATIC}}
COMMAND_NETLISTS = {"configured", "schematic", "layout"}

CELLS_TITLE = re.compile(r"\* The cells of bench (\S+)\s*$")
CELL_HEADER = re.compile(r"\* (\S+?)(, extracted by Magic)?\s*$")


RUN_TITLE = re.compile(r"\*\s*run at\s+([^,]+),\s*([\d.]+) V,\s*(-?[\d.]+) C(.*)")


class ViewError(Exception):
    pass


def run_corner(folder):
    """(process, supply in V, temperature in C, the rest) from the title line that signoff
    gives a run's deck, for example "* run at ss, 1.08 V, -20 C, res wcs, cap wcs"."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as stream:
            title = stream.readline().strip()
    except OSError as error:
        raise ViewError(f"{path}: {error.strerror}") from None
    found = RUN_TITLE.match(title)
    if not found:
        raise ViewError(f"{path}: no corner in its title line {title!r}")
    process, supply, temperature, rest = found.groups()
    return process.strip(), float(supply), float(temperature), rest


# ---- netlists -----------------------------------------------------------------------------------

def logical_lines(path):
    """(number, text) of each statement with its continuations joined, and of each comment line;
    inline comments and .control blocks are dropped."""
    try:
        with open(path, encoding="utf-8") as stream:
            raw = stream.read().splitlines()
    except OSError as error:
        raise ViewError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ViewError(f"{path}: not a text netlist") from None
    lines, control, last = [], False, None
    for number, line in enumerate(raw, 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            lines.append((number, stripped))
            continue
        text = re.split(r"\s[$;]", stripped, maxsplit=1)[0].rstrip()
        word = text.split()[0].lower()
        if control or word == ".control":
            control = word != ".endc"
            continue
        if text.startswith("+"):
            if last is None:
                raise ViewError(f"{path}:{number}: continuation without a line before it")
            lines[last] = (lines[last][0], lines[last][1] + " " + text[1:].strip())
            continue
        last = len(lines)
        lines.append((number, text))
    return lines


def instance_cell(path, number, text):
    words = re.sub(r"\s*=\s*", "=", text).split()
    names = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    if len(names) < 1:
        raise ViewError(f"{path}:{number}: instance {words[0]} names no subcircuit")
    return names[-1].lower()


def read_netlist(path):
    """Top-level subcircuit instances, {subcircuit: the subcircuits it instantiates}, includes."""
    top, cells, includes, inside = [], {}, [], None
    for number, text in logical_lines(path):
        if text.startswith("*"):
            continue
        words = text.split()
        word = words[0].lower()
        if word == ".subckt":
            if inside is not None:
                raise ViewError(f"{path}:{number}: .subckt inside .subckt {inside}")
            if len(words) < 2:
                raise ViewError(f"{path}:{number}: .subckt without a name")
            inside = words[1].lower()
            if inside in cells:
                raise ViewError(f"{path}:{number}: subcircuit {inside} defined twice")
            cells[inside] = []
        elif word == ".ends":
            if inside is None:
                raise ViewError(f"{path}:{number}: .ends outside a subcircuit")
            inside = None
        elif word in (".include", ".inc"):
            if len(words) != 2:
                raise ViewError(f"{path}:{number}: {text!r}")
            includes.append(words[1].strip("'\""))
        elif word == ".end":
            break
        elif word.startswith("x"):
            (top if inside is None else cells[inside]).append(instance_cell(path, number, text))
    if inside is not None:
        raise ViewError(f"{path}: subcircuit {inside} has no .ends")
    return top, cells, includes


def read_cells(path, bench=None):
    """The subcircuits of a run's cells.spice and {subcircuit: view}. signoff writes a line
    '* CELL' or '* CELL, extracted by Magic' above each cell, which may hold several subcircuits."""
    lines = logical_lines(path)
    title = CELLS_TITLE.match(lines[0][1]) if lines else None
    if not title:
        raise ViewError(f"{path}: no title line '* The cells of bench ...'")
    if bench is not None and title.group(1) != bench:
        raise ViewError(f"{path}: the cells of bench {title.group(1)}, not {bench}")
    _, cells, includes = read_netlist(path)
    if includes:
        raise ViewError(f"{path}: includes {includes[0]}")

    views, blocks, block, inside = {}, {}, None, False
    for number, text in lines[1:]:
        word = text.split()[0].lower()
        if text.startswith("*") and not inside:
            header = CELL_HEADER.match(text)
            if header:
                block = (header.group(1).lower(), EXTRACTED if header.group(2) else SCHEMATIC)
                blocks.setdefault(block[0], set())
        elif word == ".subckt":
            inside = True
            if block is None:
                raise ViewError(f"{path}:{number}: subcircuit before any '* CELL' line")
            views[text.split()[1].lower()] = block[1]
            blocks[block[0]].add(text.split()[1].lower())
        elif word == ".ends":
            inside = False
    for name, held in blocks.items():
        if name not in held:
            raise ViewError(f"{path}: the lines under '* {name}' define no subcircuit {name}")
    return cells, views


# ---- one run ------------------------------------------------------------------------------------

def deck_view(folder, bench=None):
    """extracted when the deck reaches a cell that cells.spice holds as Magic's extraction, at any
    depth of its hierarchy; else schematic."""
    deck = os.path.join(folder, "run.sp")
    top, cells, includes = read_netlist(deck)
    if not top:
        raise ViewError(f"{deck}: no subcircuit instance at the top level")
    views, included = {}, False
    for include in includes:
        if os.path.isabs(include):
            continue
        included = True
        path = os.path.normpath(os.path.join(folder, include))
        found, marks = read_cells(path, bench)
        for name, body in found.items():
            if name in cells and marks[name] == EXTRACTED:
                raise ViewError(f"{deck}: the extracted subcircuit {name} is defined in the deck too")
            cells[name] = cells.get(name, []) + body
        views.update(marks)
    if not included:
        raise ViewError(f"{deck}: includes no cells.spice")

    reached, waiting = set(), list(top)
    while waiting:
        name = waiting.pop()
        if name in reached:
            continue
        reached.add(name)
        waiting.extend(cells.get(name, []))
    used = {views[name] for name in reached if name in views}
    if not used:
        raise ViewError(f"{deck}: instantiates no cell of cells.spice")
    return EXTRACTED if EXTRACTED in used else SCHEMATIC


def run_folders(spec, bench, where):
    """The run folders behind one line of values.csv; a statistic stands on every sample's run."""
    try:
        point = values_table.parse_where(where)
    except values_table.ValuesError as error:
        raise ViewError(str(error)) from None
    at = "".join(f"_{key}_{value}" for key, value in point["at"].items())
    if point["statistic"]:
        names = [f"{point['corner']}_sample_{k}{at}" for k in range(1, point["count"] + 1)]
    else:
        names = [where.replace(" ", "_").replace("=", "_")]
    folders = [os.path.join(spec, bench, name) for name in names]
    for folder in folders:
        if not os.path.isdir(folder):
            raise ViewError(f"{folder}: no run folder for {bench} at {where}")
    return folders


# ---- rows ---------------------------------------------------------------------------------------

def bench_kinds(config):
    """{bench: 'deck' or 'command'} of a configuration's [[bench]] tables."""
    kinds = {}
    for bench in config.get("bench", []):
        if ("deck" in bench) == ("command" in bench):
            raise ViewError(f"bench {bench.get('name')}: neither deck nor command, or both")
        kinds[bench["name"]] = "deck" if "deck" in bench else "command"
    return kinds


class Views:
    """Views of a row's runs, each run folder read once."""

    def __init__(self, kinds):
        self.kinds = kinds
        self.seen = {}

    def run(self, folder, bench):
        if folder not in self.seen:
            kind = self.kinds.get(bench)
            if kind is None:
                raise ViewError(f"bench {bench} is not in the configuration")
            if kind == "command":
                if bench not in COMMAND_VIEWS:
                    raise ViewError(f"command bench {bench} has no view known")
                if not os.path.isfile(os.path.join(folder, "command.log")):
                    raise ViewError(f"{folder}: no command.log of the {bench} command")
                self.seen[folder] = COMMAND_VIEWS[bench]
            else:
                self.seen[folder] = deck_view(folder, bench)
        return self.seen[folder]

    def row(self, spec, name, bench, entries):
        """The one view of a row's entries [(where, netlist)]; None when there are none."""
        found = {}
        for where, netlist in entries:
            for folder in run_folders(spec, bench, where):
                view = self.run(folder, bench)
                if self.kinds[bench] == "command":
                    if netlist not in COMMAND_NETLISTS:
                        raise ViewError(f"row {name} at {where}: netlist {netlist!r} unknown")
                elif view not in NETLIST_FITS.get(netlist, ()):
                    raise ViewError(f"row {name} at {where}: values.csv says {netlist!r} "
                                    f"but the deck in {folder} is {view}")
                found.setdefault(view, where)
        if len(found) > 1:
            pairs = ", ".join(f"{view} at {where}" for view, where in found.items())
            raise ViewError(f"row {name}: its runs disagree ({pairs})")
        return next(iter(found), None)
