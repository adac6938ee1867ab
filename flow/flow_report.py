#!/usr/bin/env python3
# ==================================================================================================
# flow_report.py  Router violations and worst slack of the routed logic
# ==================================================================================================
import json
import os
import re
import sys

CORNERS = ("slow", "fast")
RUN = os.path.join("ihp-sg13g2", "gurmic_ctrl", "base")

SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)")
PATH_LINE = re.compile(r"\s*(-?\d+\.\d+\s+)?-?\d+\.\d+\s+\S.*")
HEADER = re.compile(r"(Startpoint|Endpoint|Path Group|Path Type|Corner): (\S.*)")
RULE = re.compile(r"-+")
COLUMNS = re.compile(r"\s*Delay\s+Time\s+Description")


class FlowError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as stream:
            return json.load(stream)
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}")
    except ValueError as error:
        raise FlowError(f"{path}: not JSON ({error})")


def field(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no field {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number ({value!r})")
    return value


def count_field(metrics, key, path):
    count = field(metrics, key, path)
    if count != int(count) or count < 0:
        raise FlowError(f"{path}: {key} = {count} is not a count")
    return int(count)


def router_violations(path):
    return count_field(read_json(path), "detailedroute__route__drc_errors", path)


# Recovery and removal checks come in their own path group and count as setup and hold.
def worst_slack(path, corner, path_type):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}")
    slacks = []
    corner_lines = 0
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if not line.strip() or RULE.fullmatch(line.strip()) or COLUMNS.fullmatch(line):
            continue
        header = HEADER.fullmatch(line)
        if header:
            if header[1] == "Corner":
                corner_lines += 1
                if header[2] != corner:
                    raise FlowError(f"{where}: corner {header[2]}, expected {corner}")
            if header[1] == "Path Type" and header[2] != path_type:
                raise FlowError(f"{where}: path type {header[2]}, expected {path_type}")
            continue
        slack = SLACK.fullmatch(line)
        if slack:
            value = float(slack[1])
            if (slack[2] == "MET") != (value >= 0):
                raise FlowError(f"{where}: slack {value} marked {slack[2]}")
            slacks.append(value)
            continue
        if PATH_LINE.fullmatch(line):
            continue
        raise FlowError(f"{where}: line not read: {line.strip()!r}")
    if not slacks:
        raise FlowError(f"{path}: no slack")
    if corner_lines != len(slacks):
        raise FlowError(f"{path}: {len(slacks)} slacks but {corner_lines} corner lines")
    return min(slacks)


def report(work):
    logs = os.path.join(work, "logs", RUN)
    reports = os.path.join(work, "reports", RUN)
    figures = {"router_violations": router_violations(os.path.join(logs, "5_2_route.json"))}
    finish_path = os.path.join(logs, "6_report.json")
    finish = read_json(finish_path)
    figures["electrical_violations"] = sum(count_field(finish, f"finish__timing__drv__{check}", finish_path)
                                           for check in ("max_slew", "max_cap", "max_fanout"))
    for check, path_type in (("setup", "max"), ("hold", "min")):
        per_corner = {}
        for corner in CORNERS:
            path = os.path.join(reports, f"6_{check}_{corner}.rpt")
            per_corner[corner] = worst_slack(path, corner, path_type)
            figures[f"{check}_slack_{corner}_ns"] = per_corner[corner]
        # The corner reports come from a hook of this project, so they must agree with the flow's own figure.
        worst = min(per_corner.values())
        metric = field(finish, f"finish__timing__{check}__ws", finish_path)
        if abs(metric - worst) > 1e-3:
            raise FlowError(f"{finish_path}: finish__timing__{check}__ws = {metric} against {worst} "
                            f"from the corner reports")
        figures[f"{check}_slack_ns"] = worst
    return figures


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: flow_report.py WORK_HOME")
    try:
        figures = report(argv[1])
    except FlowError as error:
        sys.exit(f"flow_report: error: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
