# ==================================================================================================
# values_table.py  Reader of the spec/values.csv that signoff leaves
# ==================================================================================================
import csv
import itertools
import math
import re

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<statistic>, (?P<kind>[\w/]+) of (?P<count>\d+) samples)?"
                   r"(?P<sample> sample \d+)?(?P<at>( [\w.]+=\S+)*)")


class ValuesError(Exception):
    pass


def read(path):
    """[(row, where, value, unit, netlist)], the value a finite float."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ValuesError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{path}: not a values table (header {lines[0] if lines else 'missing'})")
    found = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise ValuesError(f"{path}:{number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValuesError(f"{path}:{number}: {fields[2]!r} is no number")
        found.append((fields[0], fields[1], value, fields[3], fields[4]))
    return found


# ---- points of a row ----------------------------------------------------------------------------

def parse_where(where):
    """{corner, statistic, count, sample, at} of a where ('tt vdd=1.08', 'tt sample 3',
    'slow, sigma of 40 samples')."""
    found = WHERE.fullmatch(where)
    if not found or (found.group("statistic") and found.group("sample")):
        raise ValuesError(f"cannot read where {where!r}")
    at = dict(word.split("=", 1) for word in found.group("at").split())
    return {"corner": found.group("corner"),
            "statistic": found.group("kind"),
            "count": int(found.group("count")) if found.group("count") else None,
            "sample": int(found.group("sample").split()[1]) if found.group("sample") else None,
            "at": at}


def same(first, second):
    try:
        return math.isclose(float(first), float(second), rel_tol=1e-9)
    except (TypeError, ValueError):
        return str(first) == str(second)


def row_points(row, corners):
    """[(corner, {condition: value})] of every corner and every combination of the row's at."""
    at = row.get("at", {})
    keys = sorted(at)
    lists = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    return [(corner, dict(zip(keys, values))) for corner in corners for values in itertools.product(*lists)]


def missing_points(row, corners, wheres):
    """The points that a row names at the corners and that no where gives, in words."""
    points = [parse_where(where) for where in wheres]
    samples = row.get("samples")
    missing = []
    for corner, conditions in row_points(row, corners):
        here = [point for point in points if point["corner"] == corner and point["at"].keys() == conditions.keys()
                and all(same(point["at"][key], value) for key, value in conditions.items())]
        label = " ".join([corner] + [f"{key}={value}" for key, value in conditions.items()])
        if row.get("statistic"):
            if not any(point["statistic"] and point["count"] == samples for point in here):
                missing.append(f"{label}, {row['statistic']} of {samples} samples")
        elif samples:
            found = {point["sample"] for point in here} & set(range(1, samples + 1))
            if len(found) < samples:
                missing.append(f"{label}, {samples - len(found)} of {samples} samples")
        elif not any(point["sample"] is None and point["statistic"] is None for point in here):
            missing.append(label)
    return missing
