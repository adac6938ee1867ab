# ==================================================================================================
# values_table.py  Reader of the spec/values.csv that signoff leaves
# ==================================================================================================
import csv
import math

HEADER = ["row", "where", "value", "unit", "netlist"]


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
