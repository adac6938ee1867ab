#!/usr/bin/env python3
# ==================================================================================================
# bb_post.py  Figures of the bb bench from its waveforms
# ==================================================================================================
import math
import os
import re
import sys

from chan_post import crossings, integral

# ---- waveforms -----------------------------------------------------------------------------------

WINDOW_PERIODS = 2
BAND = 0.01
COLUMNS = ["time", "v(bbp)", "v(bbn)", "v(outp)", "v(outn)", "v(car)", "v(en)", "v(clk)", "v(xafe.run)"]


class Garbled(Exception):
    pass


def read_table(path):
    """{column name: [values]} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines:
        raise Garbled(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    table = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise Garbled(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Garbled(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise Garbled(f"{path} line {number}: not a finite number")
        for name, value in zip(names, values):
            table[name].append(value)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise Garbled(f"{path} lacks {', '.join(missing)}")
    time = table["time"]
    if len(time) < 10 or any(b < a for a, b in zip(time, time[1:])):
        raise Garbled(f"{path}: time is not increasing over ten points or more")
    # ngspice writes a breakpoint twice at the same time: keep the later row of such a pair.
    keep = [i for i in range(len(time)) if i + 1 == len(time) or time[i + 1] > time[i]]
    return {name: [values[i] for i in keep] for name, values in table.items()}


def window(rises, end):
    """(start, stop) of the last WINDOW_PERIODS whole carrier periods that end by end."""
    edges = [edge for edge in rises if edge <= end]
    if len(edges) < WINDOW_PERIODS + 1:
        raise Garbled(f"fewer than {WINDOW_PERIODS} whole carrier periods end by {end:g} s")
    return edges[-WINDOW_PERIODS - 1], edges[-1]


def largest(time, values, start, stop):
    """The value of largest magnitude between start and stop, with its sign."""
    inside = [v for t, v in zip(time, values) if start <= t <= stop]
    if not inside:
        raise Garbled(f"no sample between {start:g} and {stop:g} s")
    return max(inside, key=abs)


# ---- figures -------------------------------------------------------------------------------------

def figures(table, delta1, delta2, tstep, vdd):
    """The bb figures from a table of waveforms; deltas in F, tstep in s, vdd in V. A missing
    column, an unparsed line, too few carrier periods in a level or a running clock raise Garbled."""
    if delta2 == delta1:
        raise Garbled("delta1 equals delta2, so there is no step")
    t = table["time"]
    half = vdd / 2
    vd = [p - n for p, n in zip(table["v(bbp)"], table["v(bbn)"])]
    rises = crossings(t, table["v(car)"], half, True)
    first = window(rises, tstep)
    last = window(rises, t[-1])
    if last[0] <= tstep:
        raise Garbled(f"the last window starts at {last[0]:g} s, before the step at {tstep:g} s")
    clock = crossings(t, table["v(clk)"], half, True)
    if any(first[0] <= edge <= last[1] for edge in clock):
        raise Garbled("the clock still runs in the levels' windows")

    # the two levels, each a whole number of carrier periods
    low = integral(t, vd, *first) / (first[1] - first[0])
    high = integral(t, vd, *last) / (last[1] - last[0])
    span = high - low
    out = {}
    out["sens_mv_ff"] = span / ((delta2 - delta1) * 1e15) * 1e3
    out["vos_mv"] = (high + low) / 2 * 1e3
    out["v1_mv"] = low * 1e3
    out["v2_mv"] = high * 1e3

    # ripple and settling against the full scale, the span between the two levels
    inside = [v for time, v in zip(t, vd) if last[0] <= time <= last[1]]
    out["ripple_pct"] = math.nan
    out["t_settle_us"] = math.nan
    if span != 0:
        out["ripple_pct"] = (max(inside) - min(inside)) / abs(span) * 100
        entry = last_entry(t, vd, high, BAND * abs(span), tstep)
        if entry is not None and entry < last[0]:
            out["t_settle_us"] = (entry - tstep) * 1e6

    # the filter at rest from enable until run, while the search moves the TIA output
    t_en = crossings(t, table["v(en)"], half, True)
    t_run = crossings(t, table["v(xafe.run)"], half, True)
    if not t_en:
        raise Garbled("en never rises")
    if not t_run:
        raise Garbled("run never rises")
    tia = [p - n for p, n in zip(table["v(outp)"], table["v(outn)"])]
    out["hold_mv"] = largest(t, vd, t_en[0], t_run[0]) * 1e3
    out["search_mv"] = largest(t, tia, t_en[0], t_run[0]) * 1e3
    out["t_run_us"] = t_run[0] * 1e6
    return out


def last_entry(t, values, final, band, start):
    """Time after start at which values last enter final +- band, by linear interpolation; start if
    they never leave it, None if they end outside."""
    outside = [i for i in range(len(t)) if t[i] >= start and abs(values[i] - final) > band]
    if not outside:
        return start
    i = outside[-1]
    if i + 1 == len(t):
        return None
    a, b = values[i] - final, values[i + 1] - final
    edge = band if a > 0 else -band
    return t[i] + (edge - a) / (b - a) * (t[i + 1] - t[i])


# ---- run folder ----------------------------------------------------------------------------------

def from_log(path, name):
    with open(path) as stream:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", stream.read())
    if not found:
        raise Garbled(f"{path} holds no '{name} = number'")
    return float(found[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        log = os.path.join(folder, "run.log")
        delta1 = from_log(log, "delta1_ff") * 1e-15
        delta2 = from_log(log, "delta2_ff") * 1e-15
        tstep = from_log(log, "tstep_us") * 1e-6
        result = figures(read_table(os.path.join(folder, "bb.txt")), delta1, delta2, tstep, vdd)
    except (Garbled, OSError, KeyError, ValueError) as error:
        print(f"bb_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
