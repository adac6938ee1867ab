#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# datasheet_table.py  Characteristics table of the datasheet from sign-off values
# ------------------------------------------------------------------------------------------------
"""usage: datasheet_table.py [--corners] CONFIG.toml VALUES.csv RUN-LABEL DOCUMENT.md

Rewrites the lines between the markers in DOCUMENT.md: min, typ and max, or with --corners one
column a corner. The run folders must lie beside VALUES.csv, as signoff leaves them."""
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import doc_block  # noqa: E402
import deck_view  # noqa: E402
import values_table  # noqa: E402

BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"
CORNERS = ["tt", "slow", "fast"]

class TableError(Exception):
    pass


def read_config(path):
    """The rows, benches and corners of a configuration with its includes."""
    found, seen = {"spec": [], "bench": [], "corner": []}, set()

    def load(name):
        if name in seen:
            return
        seen.add(name)
        with open(name, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include")
        for other in [include] if isinstance(include, str) else include or []:
            load(other)
        for key in found:
            found[key].extend(data.get(key, []))

    load(path)
    return found


def read_values(path):
    values = {}
    try:
        for row, where, value, _, netlist in values_table.read(path):
            values.setdefault(row, []).append((where, value, netlist))
    except values_table.ValuesError as error:
        raise TableError(str(error)) from None
    return values


def corner(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def number(value):
    return f"{value:.4g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"≥ {number(low)}"
    if high is not None:
        return f"≤ {number(high)}"
    return "none"


def named_corners(row, config):
    """The corners a row holds at: its own, else tt for a sampled row, else every corner."""
    if row.get("corners"):
        return row["corners"]
    return ["tt"] if row.get("samples") else [corner["name"] for corner in config["corner"]]


class Judge:
    """Each row's view, read from its runs, its entries and its status."""

    def __init__(self, config, values, spec):
        self.config, self.values, self.spec = config, values, spec
        try:
            self.views = deck_view.Views(deck_view.bench_kinds(config))
        except deck_view.ViewError as error:
            raise TableError(str(error)) from None
        self.missing = {}

    def __call__(self, row):
        bench = row["figure"].split(".")[0]
        entries = [(where, value) for where, value, _ in self.values.get(row["name"], [])]
        try:
            view = self.views.row(self.spec, row["name"], bench,
                                  [(where, netlist) for where, _, netlist in self.values.get(row["name"], [])])
            missing = values_table.missing_points(row, named_corners(row, self.config),
                                                  [where for where, _ in entries])
        except (deck_view.ViewError, values_table.ValuesError) as error:
            raise TableError(str(error)) from None
        figure = row["figure"] + (f" ({row['statistic']})" if "statistic" in row else "")
        low, high = row.get("min"), row.get("max")
        within = all((low is None or value >= low) and (high is None or value <= high) for _, value in entries)
        if not entries:
            status = "not measured"
        elif low is None and high is None:
            status = "reported" + (", incomplete" if missing else "")
        elif not within:
            status = "missed"
        elif missing:
            status = "incomplete"
        else:
            status = "met"
        if row.get("stretch") and status != "not measured":
            status += " (stretch)"
        if missing and entries:
            self.missing[row["name"]] = missing
        return view or "", figure, entries, status

    def notes(self):
        """A sentence on each incomplete row, naming the points it lacks."""
        lines = []
        for name, missing in self.missing.items():
            shown = missing[:6] + ([f"{len(missing) - 6} more points"] if len(missing) > 6 else [])
            listed = shown[0] if len(shown) == 1 else ", ".join(shown[:-1]) + " and " + shown[-1]
            lines.append(f"Row {name} is incomplete, with no value at {listed}.")
        return lines


def table(rows, judge, run):
    lines = [
        "| row | figure | min | typ | max | limit | unit | view | status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        view, figure, entries, status = judge(row)
        least = greatest = typ = ""
        if entries:
            least = number(min(value for _, value in entries))
            greatest = number(max(value for _, value in entries))
            typical = [value for where, value in entries if corner(where) == "tt"]
            typ = number(sum(typical) / len(typical)) if typical else ""
            if len(typical) > 1:
                typ += f" (mean of {len(typical)})"
        lines.append(f"| {row['name']} | {figure} | {least} | {typ} | {greatest} "
                     f"| {limit(row)} | {row.get('unit', '')} | {view} | {status} |")
    lines.append("")
    lines.append(f"Run: {run}. Generated by doc/datasheet_table.py from that run's "
                 "spec/values.csv; min and max over the tt, slow and fast corners and every "
                 "mismatch sample. Each view is read from the decks of the row's own runs.")
    lines.extend(judge.notes())
    return lines


def spread(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def corner_table(rows, judge, run):
    lines = [
        "| row | figure | limit | unit | view | tt | slow | fast | status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        view, figure, entries, status = judge(row)
        cells = [spread([value for where, value in entries if corner(where) == name])
                 for name in CORNERS]
        lines.append(f"| {row['name']} | {figure} | {limit(row)} | {row.get('unit', '')} "
                     f"| {view} | " + " | ".join(cells) + f" | {status} |")
    lines.append("")
    lines.append(f"Run: {run}. Generated by doc/datasheet_table.py from that run's "
                 "spec/values.csv; a range spans the mismatch samples or the supplies of a corner. "
                 "Each view is read from the decks of the row's own runs.")
    lines.extend(judge.notes())
    return lines


def main(argv):
    argv = list(argv)
    make = table
    if len(argv) > 1 and argv[1] == "--corners":
        make = corner_table
        del argv[1]
    if len(argv) != 5:
        sys.exit(__doc__)
    config, values_path, run, datasheet = argv[1:]
    try:
        if not os.path.isfile(values_path):
            raise TableError(f"{values_path}: missing")
        settings = read_config(config)
        judge = Judge(settings, read_values(values_path), os.path.dirname(os.path.abspath(values_path)))
        lines = make(settings["spec"], judge, run)
        doc_block.rewrite(datasheet, BEGIN, END, "\n".join(lines))
    except (TableError, doc_block.BlockError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet_table: error: {error}")


if __name__ == "__main__":
    main(sys.argv)
