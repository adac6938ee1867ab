#!/usr/bin/env python3
# ==================================================================================================
# crossings_report.py  Corner-crossing report from the crossing runs
# ==================================================================================================
"""Usage: crossings_report.py CONFIG RUNS [--summary DOCUMENT.md ...] > doc/crossings.md

Exit status 1 when a row is missed, a planned figure is missing or a run failed, 2 when an input
can't be read. --summary rewrites the crossings paragraph between the markers of each document.
"""
import os
import sys
import tomllib

import deck_view
import doc_block
import run_stamp
import values_table

COMMAND = "signoff sim {config} BENCH --corner CORNER --samples 0 -j 2"
EXTREMES = {"slow", "fast"}
BEGIN = "<!-- crossings: begin -->"
END = "<!-- crossings: end -->"


class Garbled(Exception):
    pass


# ---- Configuration -------------------------------------------------------------------------------

def load_config(path, root="."):
    """The configuration with its includes added up: lists append, tables merge. Each row keeps
    the file it came from, so the locked ones can be told apart."""
    with open(os.path.join(root, path), "rb") as stream:
        settings = tomllib.load(stream)
    for row in settings.get("spec", []):
        row["source"] = path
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


def locked(row):
    return row["source"].endswith(".limits.toml")


def bench_of(row):
    return row["figure"].split(".")[0]


def judged(row):
    """A row that holds at the extremes holds at their crossings; a typical-only row is printed."""
    corners = row.get("corners")
    return corners is None or bool(EXTREMES & set(corners))


def has_limit(row):
    return row.get("min") is not None or row.get("max") is not None


def gates(row):
    return has_limit(row) and not row.get("stretch")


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


def listing(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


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
    if len(set(plan)) != len(plan):
        raise Garbled(f"{path} plans a run twice")
    return plan


def read_status(runs, corner, bench):
    """The exit status of signoff sim for one run, which the make recipe writes."""
    path = os.path.join(runs, corner, f"{bench}.status")
    try:
        with open(path) as stream:
            text = stream.read().strip()
    except OSError:
        raise Garbled(f"{path}: missing, so the run's exit status is unknown") from None
    if not text.isdigit():
        raise Garbled(f"{path}: {text!r} is no exit status")
    return int(text)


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
    rows = [row for row in config.get("spec", []) if bench_of(row) in benches and not row.get("samples")]
    try:
        views = deck_view.Views(deck_view.bench_kinds(config))
    except deck_view.ViewError as error:
        raise Garbled(str(error)) from None

    # each run: its status, its values and the points that its rows lack
    outcomes = {}
    for corner, bench in plan:
        table = read_values(runs, corner, bench)
        status = read_status(runs, corner, bench)
        lacking, missed = {}, False
        for row in (row for row in rows if bench_of(row) == bench):
            wheres = [where for name, where, _, _ in table or [] if name == row["name"]]
            try:
                lacking[row["name"]] = values_table.missing_points(row, [corner], wheres)
            except values_table.ValuesError as error:
                raise Garbled(f"{corner} {bench}: {error}") from None
            missed |= any(gates(row) and margin(row, value) < 0
                          for name, _, value, _ in table or [] if name == row["name"])
        gap = any(lacking.values())
        if status == 0 and not gap:
            verdict = None
        elif status == 1 and missed and not gap:
            verdict = None
        elif status == 0:
            verdict = "exit 0, but figures are missing"
        else:
            verdict = f"exit {status}" + (", figures missing" if gap else ", no missed row explains it")
        outcomes[(corner, bench)] = {"table": table or [], "lacking": lacking, "status": status,
                                     "failed": verdict, "line": summary_line(runs, corner, bench)}

    results = []
    for row in rows:
        bench = bench_of(row)
        values, missing, seen = [], [], {}
        for corner, planned in plan:
            if planned != bench:
                continue
            outcome = outcomes[(corner, bench)]
            mine = [(where, value, netlist) for name, where, value, netlist in outcome["table"]
                    if name == row["name"]]
            missing += [(corner, point) for point in outcome["lacking"][row["name"]]]
            values += [(value, where) for where, value, _ in mine]
            spec = os.path.join(runs, corner, bench, "spec")
            try:
                view = views.row(spec, row["name"], bench, [(where, netlist) for where, _, netlist in mine])
            except deck_view.ViewError as error:
                raise Garbled(str(error)) from None
            if view:
                seen.setdefault(view, corner)
        if len(seen) > 1:
            raise Garbled(f"row {row['name']}: its runs disagree ("
                          + ", ".join(f"{view} at {corner}" for view, corner in seen.items()) + ")")
        within = all(margin(row, value) >= 0 for value, _ in values)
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
        results.append({"row": row, "values": values, "missing": missing, "status": status,
                        "view": next(iter(seen), "")})
    return plan, corners, outcomes, results


def worst(result):
    """The value with the least margin; for a row without limits, the one farthest from zero."""
    row, values = result["row"], result["values"]
    if not values:
        return None
    if not has_limit(row):
        return max(values, key=lambda entry: abs(entry[0]))
    return min(values, key=lambda entry: margin(row, entry[0]))


def left_out(config, plan):
    """Rows that no crossing runs, in two groups: over mismatch samples, and benches not planned."""
    planned = {bench for _, bench in plan}
    sampled = [row["name"] for row in config.get("spec", []) if row.get("samples") and bench_of(row) in planned]
    unplanned = {}
    for row in config.get("spec", []):
        if bench_of(row) not in planned:
            unplanned.setdefault(bench_of(row), []).append(row["name"])
    return sampled, unplanned


# ---- Document ------------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def counts_of(results, outcomes):
    counts = {word: sum(result["status"] == word for result in results)
              for word in ("met", "missed", "not measured")}
    counts["printed"] = len(results) - sum(counts.values())
    counts["failed"] = sum(outcome["failed"] is not None for outcome in outcomes.values())
    return counts


def summary(stamp, plan, results, outcomes):
    """One paragraph for the README and the datasheet."""
    crossings = len(dict.fromkeys(corner for corner, _ in plan))
    judged_rows = [result for result in results if result["status"] in ("met", "missed", "not measured")]
    lockeds = [result for result in judged_rows if locked(result["row"])]
    text = (f"Corner crossings (`doc/crossings.md`, {run_stamp.words(stamp)}, each row's view as read "
            f"from its runs' decks): ")
    bad = [result for result in lockeds if result["status"] != "met"]
    if lockeds and not bad:
        text += "every locked row run there is met at " + (f"the {crossings} crossings" if crossings > 1 else "the crossing")
    else:
        text += (f"of the {len(lockeds)} locked rows run there, {len(lockeds) - len(bad)} are met and "
                 f"{listing(result['row']['name'] + ' is ' + result['status'] for result in bad)}")
    own = [result for result in judged_rows if not locked(result["row"]) and result["status"] != "met"]
    for result in own:
        row = result["row"]
        misses = [f"{number(value)} {row.get('unit', '')} at {where}".replace("  ", " ")
                  for value, where in result["values"] if margin(row, value) < 0]
        text += (f", and the project's row {row['name']} is {result['status']}"
                 + (f" ({listing(misses)}, limit {limit_text(row)})" if misses else ""))
    failed = sum(outcome["failed"] is not None for outcome in outcomes.values())
    if failed:
        text += f". {failed} of the {len(plan)} runs failed"
    return text + ". The rows that are not run at the crossings are listed there."


def write(config_path, config, runs, plan, corners, outcomes, results, out):
    stamp = read_stamp(runs)
    order = list(dict.fromkeys(corner for corner, _ in plan))
    benches_at = {corner: [bench for planned, bench in plan if planned == corner] for corner in order}
    counts = counts_of(results, outcomes)
    swept = sorted({bench_of(row) for row in config.get("spec", []) if row.get("at")}
                   & {bench for _, bench in plan})
    fixed_temperature = [bench for bench in swept
                         if any(row["figure"].startswith(bench + ".") and "temp" in row.get("at", {})
                                for row in config.get("spec", []))]
    bench_views = {}
    for result in results:
        if result["view"]:
            bench_views.setdefault(result["view"], set()).add(bench_of(result["row"]))
    sampled, unplanned = left_out(config, plan)

    say = out.write
    say("# Gurmic corner crossings\n\n")
    say("This file is generated by `benches/crossings_report.py` from the runs of `make crossings`; "
        "edit the generator or rerun the target, not this file.\n\n")

    say("## 1. Run\n\n")
    say(f"The runs were made by {run_stamp.words(stamp)}, started at {stamp['date']}. Each bench was "
        f"run once at each crossing by `{COMMAND.format(config=config_path)}`, one corner at a time, "
        f"without mismatch samples. ")
    say(" ".join(f"The decks of {listing(sorted(names))} simulate "
                 + ("the TIA core's extraction, with the other cells as schematics."
                    if view == deck_view.EXTRACTED else
                    "schematic cells and subcircuits only." if view == deck_view.SCHEMATIC else
                    f"the {view} view.")
                 for view, names in sorted(bench_views.items())))
    say(" Each view is read from the run's own deck and cells.spice.")
    if swept:
        say(f" A bench whose row sets its own supply or temperature ({', '.join(swept)}) ran at the row's "
            f"conditions in the crossing's process and passive corners.")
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
    say(f"Of {len(results)} rows run here, {counts['met']} were met, {counts['missed']} missed and "
        f"{counts['not measured']} not measured at every point. The other {counts['printed']} are printed "
        f"and gate nothing: stretch rows, figures without a limit, and rows that hold at the typical "
        f"corner only. A row that holds at the slow or fast corner is judged at every crossing, at every "
        f"supply and temperature its row names. The worst case of each row is the value nearest its "
        f"limit, or for a row without a limit the one farthest from zero.\n\n")
    say("The table gives each row's limit, view and worst case over every crossing.\n\n")
    say("| row | figure | limit | unit | view | worst | where | least | greatest | status |\n")
    say("|---|---|---|---|---|---|---|---|---|---|\n")
    for result in results:
        row = result["row"]
        numbers = [value for value, _ in result["values"]]
        pick = worst(result)
        cells = [number(pick[0]), pick[1], number(min(numbers)), number(max(numbers))] if pick else ["", "", "", ""]
        say(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | {result['view']} | "
            f"{' | '.join(cells)} | {result['status']} |\n")
    say("\n")
    say("The following rows are not run at the crossings.\n\n")
    if sampled:
        say(f"- Over mismatch samples, which a crossing run leaves out: {listing(sampled)}.\n")
    for bench, names in sorted(unplanned.items()):
        say(f"- Bench {bench}, not in the plan: {listing(names)}.\n")
    if not sampled and not unplanned:
        say("- None.\n")
    say("\n")

    say("## 3. Figures at each crossing\n\n")
    say("Every value follows, one column a crossing; where a row sweeps a condition its values are "
        "given in the order of the sweep, and a missed value is in bold.\n\n")
    say("| row | " + " | ".join(order) + " |\n")
    say("|---" * (len(order) + 1) + "|\n")
    for result in results:
        row, cells = result["row"], []
        for name in order:
            words = []
            for value, where in result["values"]:
                if where.split()[0] != name:
                    continue
                text = number(value)
                if judged(row) and gates(row) and margin(row, value) < 0:
                    text = f"**{text}**"
                extra = " ".join(where.split()[1:])
                words.append(f"{text} ({extra})" if extra else text)
            cells.append(", ".join(words))
        say(f"| {row['name']} | " + " | ".join(cells) + " |\n")
    say("\n")

    say("## 4. Runs\n\n")
    failed = [(key, outcome) for key, outcome in outcomes.items() if outcome["failed"]]
    if not failed:
        say(f"Every one of the {len(plan)} runs printed every figure its rows name. A run that exits 1 "
            f"only because a row is missed counts as complete.\n\n")
    else:
        say(f"{len(failed)} of the {len(plan)} runs failed, as listed below. A run that exits 1 only "
            f"because a row is missed counts as complete.\n\n")
        for (corner, bench), outcome in failed:
            lacking = [f"{name} at {listing(points)}" for name, points in outcome["lacking"].items() if points]
            say(f"- {bench} at {corner}: {outcome['failed']}"
                + (f" ({'; '.join(lacking)})" if lacking else "")
                + f". signoff printed: `{outcome['line']}`.\n")
        say("\n")

    problems = [result for result in results if result["status"] in ("missed", "not measured")]
    say("## 5. Misses\n\n")
    if not problems:
        say("Every judged row run here was met at every crossing.\n")
    else:
        say("Each miss is listed below. Causes and mends are in the design notes, section Crossings.\n\n")
    for result in problems:
        row = result["row"]
        for value, where in result["values"]:
            if margin(row, value) < 0:
                say(f"- {row['name']}: {number(value)} {row.get('unit', '')} at {where}, "
                    f"limit {limit_text(row)}.\n")
        for corner, point in result["missing"]:
            say(f"- {row['name']}: no figure at {point}.\n")
    return counts, summary(stamp, plan, results, outcomes)


def read_stamp(runs):
    try:
        return run_stamp.read(runs)
    except run_stamp.StampError as error:
        raise Garbled(str(error)) from None


def rewrite(document, text):
    try:
        doc_block.rewrite(document, BEGIN, END, text)
    except doc_block.BlockError as error:
        raise Garbled(str(error)) from None


def main(argv):
    documents = []
    if "--summary" in argv:
        at = argv.index("--summary")
        argv, documents = argv[:at], argv[at + 1:]
        if not documents:
            print(__doc__, file=sys.stderr)
            return 2
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    config_path, runs = argv[1], argv[2]
    try:
        config = load_config(config_path)
        plan, corners, outcomes, results = collect(config, runs)
        counts, paragraph = write(config_path, config, runs, plan, corners, outcomes, results, sys.stdout)
        for document in documents:
            rewrite(document, paragraph)
    except (Garbled, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 2
    print(f"crossings: {counts['met']} rows met, {counts['missed']} missed, "
          f"{counts['not measured']} not measured, {counts['failed']} runs failed", file=sys.stderr)
    return 1 if counts["missed"] or counts["not measured"] or counts["failed"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
