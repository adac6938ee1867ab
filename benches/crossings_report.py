#!/usr/bin/env python3
# ==================================================================================================
# crossings_report.py  Corner-crossing report from the crossing runs
# ==================================================================================================
"""Usage: crossings_report.py CONFIG RUNS > doc/crossings.md

Exit status 1 when a row is missed or a planned figure is missing, 2 when an input can't be read.
"""
import os
import sys
import tomllib

import values_table

COMMAND = "signoff sim {config} BENCH --corner CORNER --samples 0 -j 2"
EXTREMES = {"slow", "fast"}


class Garbled(Exception):
    pass


# ---- Configuration -------------------------------------------------------------------------------

def load_config(path, root="."):
    """The configuration with its includes added up: lists append, tables merge."""
    with open(os.path.join(root, path), "rb") as stream:
        settings = tomllib.load(stream)
    merged = {}
    if "include" in settings:
        merged = load_config(settings["include"], root)
    for key, value in settings.items():
        if key == "include":
            continue
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = merged[key] | value
        else:
            merged[key] = value
    return merged


def judged(row):
    """A row that holds at the extremes holds at their crossings; a typical-only row is printed."""
    corners = row.get("corners")
    return corners is None or bool(EXTREMES & set(corners))


def has_limit(row):
    return row.get("min") is not None or row.get("max") is not None


def margin(row, value):
    bars = [(1, row.get("min")), (-1, row.get("max"))]
    return min([sign * (value - bar) for sign, bar in bars if bar is not None], default=0.0)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return "none"


# ---- Runs ----------------------------------------------------------------------------------------

def read_plan(runs):
    path = os.path.join(runs, "plan.txt")
    plan = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise Garbled(f"{path}:{number}: expected 'corner bench', got {line.strip()!r}")
            plan.append(tuple(words))
    if not plan:
        raise Garbled(f"{path} plans no run")
    return plan


def read_values(runs, corner, bench):
    """(row, where, value, netlist) of one run; None when signoff wrote no table."""
    path = os.path.join(runs, corner, bench, "spec", "values.csv")
    if not os.path.exists(path):
        return None
    try:
        return [(row, where, value, netlist) for row, where, value, _, netlist in values_table.read(path)]
    except values_table.ValuesError as error:
        raise Garbled(str(error)) from None


def summary_line(runs, corner, bench):
    """signoff's first line about the bench, which names a failed run's error."""
    path = os.path.join(runs, corner, f"{bench}.txt")
    if not os.path.exists(path):
        return "no printout"
    with open(path) as stream:
        for line in stream:
            if line.startswith(f"{bench} "):
                return line.strip()
    return "no line about the bench"


# ---- Judgement -----------------------------------------------------------------------------------

def collect(config, runs):
    plan = read_plan(runs)
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    for corner, _ in plan:
        if corner not in corners:
            raise Garbled(f"plan.txt names corner {corner!r}, which the configuration lacks")
    benches = {bench for _, bench in plan}
    rows = [row for row in config.get("spec", [])
            if row["figure"].split(".")[0] in benches and not row.get("samples")]
    tables = {(corner, bench): read_values(runs, corner, bench) for corner, bench in plan}
    results = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        values, missing = [], []
        for corner, planned in plan:
            if planned != bench:
                continue
            mine = [(where, value, netlist) for name, where, value, netlist in tables[(corner, bench)] or []
                    if name == row["name"]]
            if not mine:
                missing.append((corner, summary_line(runs, corner, bench)))
            values += [(value, where, netlist) for where, value, netlist in mine]
        within = all(margin(row, value) >= 0 for value, _, _ in values)
        if missing:
            status = "not measured"
        elif not judged(row):
            status = "reported, typical only"
        elif not has_limit(row):
            status = "reported"
        elif row.get("stretch"):
            status = "met, stretch" if within else "missed, stretch"
        else:
            status = "met" if within else "missed"
        results.append({"row": row, "values": values, "missing": missing, "status": status})
    return plan, corners, results


def worst(result):
    """The value with the least margin; for a row without limits, the one farthest from zero."""
    row, values = result["row"], result["values"]
    if not values:
        return None
    if not has_limit(row):
        return max(values, key=lambda entry: abs(entry[0]))
    return min(values, key=lambda entry: margin(row, entry[0]))


# ---- Document ------------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def write(config_path, config, runs, plan, corners, results, out):
    with open(os.path.join(runs, "started.txt")) as stream:
        started = stream.read().strip()
    if not started:
        raise Garbled("started.txt is empty")
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    order = list(dict.fromkeys(corner for corner, _ in plan))
    benches_at = {corner: [bench for planned, bench in plan if planned == corner] for corner in order}
    counts = {word: sum(result["status"] == word for result in results)
              for word in ("met", "missed", "not measured")}
    counts["printed"] = len(results) - sum(counts.values())
    swept = sorted({row["figure"].split(".")[0] for row in config.get("spec", []) if row.get("at")}
                   & {bench for _, bench in plan})
    left_out = [row["name"] for row in config.get("spec", [])
                if row.get("samples") and row["figure"].split(".")[0] in {bench for _, bench in plan}]
    fixed_temperature = [bench for bench in swept
                         if any(row["figure"].startswith(bench + ".") and "temp" in row.get("at", {})
                                for row in config.get("spec", []))]

    say = out.write
    say("# Gurmic corner crossings\n\n")
    say(f"This file is generated by `benches/crossings_report.py` from the runs of `make crossings`; "
        f"edit the generator or rerun the target, not this file.\n\n")

    say("## 1. Run\n\n")
    say(f"`make crossings` ran on {started}. Each bench was run once at each crossing by "
        f"`{COMMAND.format(config=config_path)}`, one corner at a time, without mismatch samples. "
        f"{'The drawn cells (' + ', '.join(drawn) + ') were simulated from their extracted layouts and the others from their schematics' if drawn else 'Every cell was simulated from its schematic'}. "
        f"A bench whose row sets its own "
        f"supply or temperature ({', '.join(swept)}) ran at the row's conditions in the crossing's "
        f"process and passive corners.")
    if fixed_temperature:
        say(f" Since {' and '.join(fixed_temperature)} is held at 85 C by its row, it ran only at the hot "
            f"crossings, at 1.08 and at 1.32 V.")
    say("\n\n")
    say("The crossings and the benches run at each are listed below.\n\n")
    say("| corner | MOS | rhigh, MIM, HBT | vdd (V) | temp (C) | benches |\n")
    say("|---|---|---|---|---|---|\n")
    for name in order:
        corner = corners[name]
        passives = ", ".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))
        say(f"| {name} | {corner['process']} | {passives} | {corner['vdd']:g} | {corner['temp']:g} | "
            f"{' '.join(benches_at[name])} |\n")
    say("\n")

    say("## 2. Results by row\n\n")
    say(f"Of {len(results)} rows, {counts['met']} were met, {counts['missed']} missed and "
        f"{counts['not measured']} not measured. The other {counts['printed']} are printed and gate "
        f"nothing: stretch rows, figures without a limit, and rows that hold at the typical corner "
        f"only. A row that holds at the slow or fast corner is judged at every crossing. The worst "
        f"case of each row is the value nearest its limit, or for a row without a limit the one "
        f"farthest from zero.")
    if left_out:
        say(f" The rows over mismatch samples ({', '.join(left_out)}) are not run here.")
    say("\n\n")
    say("The table gives each row's limit and its worst case over every crossing.\n\n")
    say("| row | figure | limit | unit | worst | where | least | greatest | status |\n")
    say("|---|---|---|---|---|---|---|---|---|\n")
    for result in results:
        row = result["row"]
        numbers = [value for value, _, _ in result["values"]]
        pick = worst(result)
        cells = [number(pick[0]), pick[1], number(min(numbers)), number(max(numbers))] if pick else ["", "", "", ""]
        say(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | "
            f"{' | '.join(cells)} | {result['status']} |\n")
    say("\n")

    say("## 3. Figures at each crossing\n\n")
    say("Every value follows, one column a crossing; where a row sweeps a condition its values are "
        "given in the order of the sweep, and a missed value is in bold.\n\n")
    say("| row | " + " | ".join(order) + " |\n")
    say("|---" * (len(order) + 1) + "|\n")
    for result in results:
        row, cells = result["row"], []
        for name in order:
            here = [(value, where) for value, where, _ in result["values"] if where.split()[0] == name]
            words = []
            for value, where in here:
                text = number(value)
                if judged(row) and not row.get("stretch") and margin(row, value) < 0:
                    text = f"**{text}**"
                extra = " ".join(where.split()[1:])
                words.append(f"{text} ({extra})" if extra else text)
            cells.append(", ".join(words))
        say(f"| {row['name']} | " + " | ".join(cells) + " |\n")
    say("\n")

    problems = [result for result in results if result["status"] in ("missed", "not measured")]
    say("## 4. Misses\n\n")
    if not problems:
        say("Every judged row was met at every crossing.\n")
    else:
        say("Each miss is listed below. Causes and mends are in the design notes, section Crossings.\n\n")
    for result in problems:
        row = result["row"]
        for value, where, _ in result["values"]:
            if margin(row, value) < 0:
                say(f"- {row['name']}: {number(value)} {row.get('unit', '')} at {where}, "
                    f"limit {limit_text(row)}.\n")
        for corner, line in result["missing"]:
            say(f"- {row['name']}: no figure at {corner}. signoff printed: `{line}`.\n")
    return counts


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    config_path, runs = argv[1], argv[2]
    try:
        config = load_config(config_path)
        plan, corners, results = collect(config, runs)
        counts = write(config_path, config, runs, plan, corners, results, sys.stdout)
    except (Garbled, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 2
    print(f"crossings: {counts['met']} rows met, {counts['missed']} missed, "
          f"{counts['not measured']} not measured", file=sys.stderr)
    return 1 if counts["missed"] or counts["not measured"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
