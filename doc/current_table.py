#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# current_table.py  Supply current table from the start, op and chan runs
# ------------------------------------------------------------------------------------------------
"""usage: current_table.py CONFIG.toml RUNS DOCUMENT.md

RUNS holds the runs of make currents (RUNS/BENCH/spec/BENCH/tt_vdd_1.2) and their stamp.txt.
Rewrites the lines between the currents markers in DOCUMENT.md."""
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import deck_view  # noqa: E402
import doc_block  # noqa: E402
import run_stamp  # noqa: E402

BEGIN = "<!-- currents: begin -->"
END = "<!-- currents: end -->"
WHERE = "tt_vdd_1.2"
FIGURE = re.compile(r"(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$")
FIGURES = {
    "start": ["i_bias_ua"],
    "op": ["i_s1_ua", "i_s2_ua", "i_s3_ua", "i_cm_ua", "i_rep_ua", "i_core_ua", "i_dac_ua", "i_lpf_ua"],
    "chan": ["idd_ua"],
}
DAC_UNITS = 63


class TableError(Exception):
    pass


# ---- runs ---------------------------------------------------------------------------------------

def run_folder(runs, bench):
    return os.path.join(runs, bench, "spec", bench, WHERE)


def check_conditions(folder):
    """The run must be at tt, 1.2 V and 27 C, as its deck's title line says."""
    try:
        process, supply, temperature, _ = deck_view.run_corner(folder)
    except deck_view.ViewError as error:
        raise TableError(str(error)) from None
    if process != "tt" or not math.isclose(supply, 1.2) or not math.isclose(temperature, 27):
        path = os.path.join(folder, "run.sp")
        raise TableError(f"{path}: run at {process}, {supply:g} V, {temperature:g} C, not tt, 1.2 V, 27 C")


def read_figures(folder, names):
    """{name: value} of the figures that the deck (run.log) and its script (post.log) print."""
    found = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as stream:
            for line in stream:
                match = FIGURE.match(line.strip())
                if not match or match.group(1) not in names:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise TableError(f"{path}: {match.group(1)} = {match.group(2)!r} is no number") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: {match.group(1)} is {value}")
                if match.group(1) in found and found[match.group(1)] != value:
                    raise TableError(f"{path}: {match.group(1)} printed twice with different values")
                found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{folder}: no {', '.join(missing)} printed")
    return found


def read_runs(runs):
    figures, views = {}, {}
    for bench, names in FIGURES.items():
        folder = run_folder(runs, bench)
        check_conditions(folder)
        try:
            views[bench] = deck_view.deck_view(folder, bench)
        except deck_view.ViewError as error:
            raise TableError(str(error)) from None
        figures.update(read_figures(folder, names))
    parts = sum(figures[name] for name in ("i_s1_ua", "i_s2_ua", "i_s3_ua", "i_cm_ua", "i_rep_ua"))
    if not math.isclose(parts, figures["i_core_ua"], rel_tol=0.01):
        raise TableError(f"op: the branches add up to {parts:.1f} uA, not its i_core_ua {figures['i_core_ua']:.1f}")
    return figures, views


def current_limit(config):
    with open(config, "rb") as stream:
        settings = tomllib.load(stream)
    include = settings.get("include")
    rows = list(settings.get("spec", []))
    for name in [include] if isinstance(include, str) else include or []:
        with open(name, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    limits = [row["max"] for row in rows if row.get("figure") == "chan.idd_ua" and "max" in row]
    if len(limits) != 1:
        raise TableError(f"{config}: {len(limits)} rows limit chan.idd_ua")
    return limits[0]


# ---- table --------------------------------------------------------------------------------------

def table(figures, views, stamp, limit):
    core = figures["i_core_ua"]
    rest = figures["idd_ua"] - figures["i_bias_ua"] - core - figures["i_dac_ua"] - figures["i_lpf_ua"]
    branches = ", ".join(f"{label} {figures[name]:.1f}" for label, name in (
        ("S1", "i_s1_ua"), ("S2", "i_s2_ua"), ("S3", "i_s3_ua"), ("CMFB", "i_cm_ua"), ("V_CM generator", "i_rep_ua")))
    lines = [
        f"Block currents at tt, 1.2 V and 27 C, from {run_stamp.words(stamp)}. The bias current comes "
        f"from the start bench, the core's branches and the trim DAC from the op bench, and the whole "
        f"channel from chan.idd_ua with the clock stopped and the carrier running. The view of each "
        f"bench, read from its deck, is in the last column. The latch, the logic, the always-on "
        f"cells and the demodulator draw current only while they switch, and their share is what "
        f"chan leaves over.",
        "",
        "| block | current | bench | view |",
        "|---|---|---|---|",
        f"| bias (beta multiplier, start-up, 7 outputs) | {figures['i_bias_ua']:.1f} uA | start | {views['start']} |",
        f"| TIA core: {branches} | {core:.1f} uA | op | {views['op']} |",
        f"| trim DAC ({DAC_UNITS} units of {figures['i_dac_ua'] / DAC_UNITS:.3f} uA) | {figures['i_dac_ua']:.1f} uA "
        f"| op | {views['op']} |",
        f"| baseband filter (OTA, CMFB; its 1 uA reference is in the bias) | {figures['i_lpf_ua']:.1f} uA | op "
        f"| {views['op']} |",
        f"| latch, logic, always-on cells, demodulator (chan less the above) | {rest:.1f} uA | chan, op, start | mixed |",
        f"| whole channel, chan.idd_ua | {figures['idd_ua']:.1f} uA (limit {limit:g}) | chan | {views['chan']} |",
    ]
    return lines


def rewrite(document, lines):
    try:
        doc_block.rewrite(document, BEGIN, END, "\n".join(lines))
    except doc_block.BlockError as error:
        raise TableError(str(error)) from None


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    config, runs, document = argv[1:]
    try:
        stamp = run_stamp.read(runs)
        figures, views = read_runs(runs)
        rewrite(document, table(figures, views, stamp, current_limit(config)))
    except (TableError, run_stamp.StampError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"current_table: error: {error}")


if __name__ == "__main__":
    main(sys.argv)
