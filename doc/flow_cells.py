#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# flow_cells.py  Cell counts of the routed logic from the flow
# ------------------------------------------------------------------------------------------------
"""usage: flow_cells.py WORK DOCUMENT.md

WORK is a stock-flow run (flow/run.sh WORK) with the stamp.txt of its run. Rewrites the lines
between the flow cells markers in DOCUMENT.md."""
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import doc_block  # noqa: E402
import run_stamp  # noqa: E402

BEGIN = "<!-- flow cells: begin -->"
END = "<!-- flow cells: end -->"
DESIGN = os.path.join("ihp-sg13g2", "gurmic_ctrl", "base")
METRIC = "finish__design__instance__"
CLASSES = [
    ("sequential_cell", "flip-flops"),
    ("multi_input_combinational_cell", "multi-input gates"),
    ("inverter", "inverters"),
    ("timing_repair_buffer", "timing repair buffers"),
    ("clock_buffer", "clock buffers"),
    ("clock_inverter", "clock inverters"),
]


class CountError(Exception):
    pass


def read_metrics(work):
    """{class: (count, area)} and the total of the flow's final report, 6_report.json."""
    path = os.path.join(work, "logs", DESIGN, "6_report.json")
    try:
        with open(path) as stream:
            metrics = json.load(stream)
    except OSError as error:
        raise CountError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError):
        raise CountError(f"{path}: not JSON") from None
    classes = {}
    for key, value in metrics.items():
        found = re.fullmatch(METRIC + r"count__class:(\w+)", key)
        if found:
            area = metrics.get(METRIC + f"area__class:{found.group(1)}")
            if not isinstance(value, int) or not isinstance(area, (int, float)) or not math.isfinite(area):
                raise CountError(f"{path}: class {found.group(1)} has count {value!r} and area {area!r}")
            classes[found.group(1)] = (value, float(area))
    total = metrics.get(METRIC + "count")
    area = metrics.get(METRIC + "area")
    if not isinstance(total, int) or not isinstance(area, (int, float)) or "fill_cell" not in classes:
        raise CountError(f"{path}: no instance count, area or fill count")
    unknown = set(classes) - {name for name, _ in CLASSES} - {"fill_cell"}
    if unknown:
        raise CountError(f"{path}: cell classes {', '.join(sorted(unknown))} have no row in the table")
    return classes, total, float(area)


def read_placement(work):
    """(cells without fill, fill cells, decaps) of the final DEF's COMPONENTS."""
    path = os.path.join(work, "results", DESIGN, "6_final.def")
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise CountError(f"{path}: {error.strerror}") from None
    found = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.S | re.M)
    if not found:
        raise CountError(f"{path}: no COMPONENTS section")
    masters = re.findall(r"^\s*- \S+ (\S+)", found.group(2), re.M)
    if len(masters) != int(found.group(1)):
        raise CountError(f"{path}: COMPONENTS says {found.group(1)}, {len(masters)} listed")
    fill = sum(master.startswith("sg13g2_fill_") for master in masters)
    decap = sum(master.startswith("sg13g2_decap_") for master in masters)
    return len(masters) - fill - decap, fill, decap


def table(work):
    stamp = run_stamp.read(work)
    classes, total, area = read_metrics(work)
    cells, fill, decap = read_placement(work)
    if decap:
        raise CountError(f"the routed logic holds {decap} decap cells")
    counted = sum(classes.get(name, (0, 0.0))[0] for name, _ in CLASSES)
    if not (counted == total == cells and classes["fill_cell"][0] == fill):
        raise CountError(f"the counts disagree: classes {counted}, report {total}, DEF {cells} cells; "
                         f"fill {classes['fill_cell'][0]} in the report, {fill} in the DEF")
    lines = [f"The routed logic holds the cells in the following table, from the final report and DEF of "
             f"{run_stamp.words(stamp)}. No decap cell is placed.", "",
             "| cells | count | area (um^2) |", "|---|---|---|"]
    for name, label in CLASSES:
        if name in classes:
            lines.append(f"| {label} | {classes[name][0]} | {classes[name][1]:.1f} |")
    lines.append(f"| all but fill | {total} | {area:.1f} |")
    lines.append(f"| fill | {fill} | {classes['fill_cell'][1]:.1f} |")
    return lines, total, fill


def rewrite(document, lines):
    try:
        doc_block.rewrite(document, BEGIN, END, "\n".join(lines))
    except doc_block.BlockError as error:
        raise CountError(str(error)) from None


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        lines, total, fill = table(argv[1])
        rewrite(argv[2], lines)
    except (CountError, run_stamp.StampError, OSError) as error:
        sys.exit(f"flow_cells: error: {error}")
    print(f"flow cells: {total} cells and {fill} fill cells")


if __name__ == "__main__":
    main(sys.argv)
