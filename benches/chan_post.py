#!/usr/bin/env python3
# ==================================================================================================
# chan_post.py  Figures of the chan bench from its waveforms
# ==================================================================================================
import math
import os
import re
import sys

# ---- waveforms -----------------------------------------------------------------------------------

PRE_CYCLES = 10
CLOCK_PERIOD = 0.5e-6
COLUMNS = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(car)", "v(excp)", "v(en)", "v(clk)",
           "v(xafe.cal)", "v(xafe.d5)", "v(xafe.d4)", "v(xafe.d3)", "v(xafe.d2)", "v(xafe.d1)",
           "v(xafe.d0)", "v(xafe.lclk)", "vcm", "i(vdd)", "v(excn)"]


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


def crossings(time, values, level, rising=True):
    """Times where values cross level in the given direction, by linear interpolation."""
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            found.append(time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1]))
    return found


def pieces(time, values, start, stop):
    """(a, b, area) of each sample interval's part between start and stop, by the trapezoid rule."""
    for i in range(1, len(time)):
        a, b = max(time[i - 1], start), min(time[i], stop)
        if b <= a:
            continue
        def at(t):
            share = (t - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
        yield a, b, 0.5 * (at(a) + at(b)) * (b - a)


def integral(time, values, start, stop, weight=None):
    """Trapezoidal integral of values (times weight(t) where given) from start to stop."""
    if weight is None:
        return sum(area for _, _, area in pieces(time, values, start, stop))
    return sum(weight(0.5 * (a + b)) * area for a, b, area in pieces(time, values, start, stop))


def value_at(time, values, t):
    for i in range(1, len(time)):
        if time[i] >= t:
            share = (t - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise Garbled(f"no sample at {t:g} s")


def code_at(table, when, half):
    """The trim code d5..d0 at a time, each bit high above half the supply."""
    t = table["time"]
    return sum((value_at(t, table[f"v(xafe.d{i})"], when) > half) << i for i in range(6))


# ---- figures -------------------------------------------------------------------------------------

def figures(table, delta, vdd):
    """The chan figures from a table of waveforms; delta in F, vdd in V. A missing column, an
    unparsed line or fewer than three whole carrier periods raise Garbled."""
    if delta == 0:
        raise Garbled("delta is zero, so no charge is injected")
    t = table["time"]
    half = vdd / 2
    vd = [p - n for p, n in zip(table["v(outp)"], table["v(outn)"])]
    rises = crossings(t, table["v(car)"], half, True)
    falls = crossings(t, table["v(car)"], half, False)
    if len(rises) < 4:
        raise Garbled(f"only {len(rises)} carrier rising edges: three whole periods are needed")
    # The carrier's rising edges cut the run into periods. A_k is the output's area over period k,
    # weighted +1 while car is high and -1 while it is low, so that a steady offset cancels.
    periods = list(zip(rises, rises[1:]))
    areas, swings = [], []
    for start, stop in periods:
        fall = next((f for f in falls if start < f < stop), None)
        if fall is None:
            raise Garbled(f"no carrier falling edge between {start:g} and {stop:g} s")
        areas.append(integral(t, vd, start, stop, lambda m, fall=fall: 1.0 if m < fall else -1.0))
        # excp's swing between its mean levels over the last 0.5 us of each half, after the ringing
        settle = min(0.5e-6, (fall - start) / 2, (stop - fall) / 2)
        high = integral(t, table["v(excp)"], fall - settle, fall) / settle
        low = integral(t, table["v(excp)"], stop - settle, stop) / settle
        swings.append(high - low)
    last = areas[-1]
    out = {}
    # two edges a period, each moving 2*delta*swing into inp and out of inn
    swing = swings[-1] if swings[-1] > 0.1 * vdd else vdd
    out["zq_mohm"] = last / (4 * delta * swing) / 1e6
    out["exc_swing_v"] = swings[-1]
    t_en = crossings(t, table["v(en)"], half, True)
    if not t_en:
        raise Garbled("en never rises")
    start, stop = periods[-1]
    vos = integral(t, vd, start, stop) / (stop - start)
    out["vos_cal_mv"] = vos * 1e3
    # from en at half the supply to the output within 1%; nan if never released or not settled
    out["t_settle_us"] = math.nan
    if abs(out["zq_mohm"]) > 0.1:
        settled = settle_time(t, [v - vos for v in vd], rises, falls, stop)
        if settled is not None:
            out["t_settle_us"] = (settled - t_en[0]) * 1e6
    # supply current over the last two whole periods, with the clock stopped
    start = periods[-2][0]
    if [c for c in crossings(t, table["v(clk)"], half, True) if start <= c <= stop]:
        raise Garbled("the clock still runs in the last two carrier periods")
    out["idd_ua"] = -integral(t, table["i(vdd)"], start, stop) / (stop - start) * 1e6
    out["code"] = code_at(table, t[-1], half)
    # found code less the zero crossing of a straight line through the six outputs that the latch
    # saw, 1 ns before each rising lclk edge, against the trial code then applied
    decisions = crossings(t, table["v(xafe.lclk)"], half, True)
    if len(decisions) >= 3:
        codes = [code_at(table, tt - 1e-9, half) for tt in decisions]
        seen = [value_at(t, vd, tt - 1e-9) for tt in decisions]
        n = len(codes)
        mean_c, mean_v = sum(codes) / n, sum(seen) / n
        spread = sum((c - mean_c) ** 2 for c in codes)
        if spread > 0:
            slope = sum((c - mean_c) * (v - mean_v) for c, v in zip(codes, seen)) / spread
            if slope != 0:
                best = mean_c - mean_v / slope
                out["search_err_codes"] = out["code"] - best
    # input common mode less V_CM at the end of PRE, 10 clock cycles after cal rises
    cal_up = crossings(t, table["v(xafe.cal)"], half, True)
    if cal_up:
        end_pre = cal_up[0] + PRE_CYCLES * CLOCK_PERIOD
        cm = 0.5 * (value_at(t, table["v(inp)"], end_pre) + value_at(t, table["v(inn)"], end_pre))
        out["vcm_err_mv"] = (cm - value_at(t, table["vcm"], end_pre)) * 1e3
    # input common mode's largest signed excursion from V_CM over RUN, and the drivers' skew
    released = crossings(t, table["v(excp)"], half, True)
    if released:
        cm = [(p + n) / 2 - c for p, n, c in zip(table["v(inp)"], table["v(inn)"], table["vcm"])]
        after = [value for time, value in zip(t, cm) if time >= released[0]]
        out["cm_exc_mv"] = max(after, key=abs) * 1e3
        skew = drive_skew(t, table["v(excp)"], table["v(excn)"], half)
        if skew is not None:
            out["drv_skew_ns"] = skew * 1e9
    for k, (a, (s, e)) in enumerate(zip(areas, periods)):
        out[f"zq_period{k}_mohm"] = a / (4 * delta * swing) / 1e6
    return out


def settle_time(t, vd, rises, falls, stop):
    """Time at which an offset-free output vd has settled within 1%, or None if it has not before
    the last whole period. From the first carrier edge j after which every pulse lies within 1% of
    the last pulse of its own direction, the running integral of pulse j must stay within 1% of its
    whole area."""
    edges = sorted([(e, 1.0) for e in rises] + [(e, -1.0) for e in falls])
    edges = [(e, sign) for e, sign in edges if e < stop]
    windows = list(zip(edges, [e for e, _ in edges[1:]] + [stop]))
    pulses = [sign * integral(t, vd, start, end) for (start, sign), end in windows]
    final = {sign: pulse for ((_, sign), _), pulse in zip(windows, pulses)}
    first = None
    for j in range(len(pulses)):
        if all(abs(p - final[w[0][1]]) <= 0.01 * abs(final[w[0][1]]) for p, w in zip(pulses[j:], windows[j:])):
            first = j
            break
    if first is None or first >= len(pulses) - 2:
        return None
    (start, sign), end = windows[first]
    limit = 0.01 * abs(final[sign])
    running, last_out = 0.0, start
    for _, b, area in pieces(t, vd, start, end):
        running += sign * area
        if abs(running - pulses[first]) > limit:
            last_out = b
    return last_out


def drive_skew(t, excp, excn, half):
    """Worst signed skew of excp against the nearest opposite edge of excn; None if excn has no edge
    within 1 us of one."""
    worst = None
    for rising in (True, False):
        opposite = crossings(t, excn, half, not rising)
        for edge in crossings(t, excp, half, rising):
            if not opposite:
                return None
            near = min(opposite, key=lambda other: abs(other - edge))
            if abs(near - edge) > 1e-6:
                return None
            if worst is None or abs(edge - near) > abs(worst):
                worst = edge - near
    return worst


# ---- run folder ----------------------------------------------------------------------------------

def delta_from_log(path):
    with open(path) as stream:
        found = re.findall(r"(?m)^delta_ff\s*=\s*(\S+)", stream.read())
    if not found:
        raise Garbled(f"{path} holds no 'delta_ff = number'")
    return float(found[-1]) * 1e-15


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        delta = delta_from_log(os.path.join(folder, "run.log"))
        result = figures(read_table(os.path.join(folder, "chan.txt")), delta, vdd)
    except (Garbled, OSError, KeyError, ValueError) as error:
        print(f"chan_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
