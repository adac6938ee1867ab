#!/usr/bin/env python3
# ================================================================================================
# model_stats.py  Wake-up statistics of the channel model
# ================================================================================================
import argparse
import collections
import concurrent.futures
import csv
import hashlib
import math
import os
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import deck_view  # noqa: E402
import run_stamp  # noqa: E402
import values_table  # noqa: E402

SOURCES = ["rtl/gurmic_ctrl.sv", "model/gurmic_model.sv", "model/gurmic_model_run.sv"]
CORNERS = {"tt": 1, "slow": 2, "fast": 3}   # fixed seed of each corner's draws
VOS_LIMIT_MV = 15.0                          # offset_calibrated: -15 to 15 mV
SETTLE_LIMIT_US = 25.0                       # settling: at most 25 us
SEARCH_BOUNDS = (-2.8, 1.8)                  # search: found less best code
BB_VOS_LIMIT_MV = 10.0                       # bb_offset: -10 to 10 mV
BIN_MV = 0.05
DRAW_BENCHES = {"offset_raw": "trim", "latch_offset_sigma": "latch", "latch_offset_sigma_corners": "latch",
                "trim_dnl": "dnl", "lpf_offset": "lpf"}
WAKE_COLUMNS = ["wake", "vos_raw_mv", "vos_latch_mv", "code", "code_best", "search_err_codes", "vos_cal_mv", "t_settle_us"]
LEVEL_COLUMNS = ["wake", "vos_raw_mv", "code", "vos_lpf_mv", "delta_ff", "bb_mv", "ripple_mv"]
LINEARITY_LEVELS_FF = (-10.0, -5.0, 0.0, 5.0, 10.0)
OFFSET_SEED, LINEARITY_SEED = 10, 20          # added to the corner's seed
FILTER_PARAMETERS = ("lpf_pole", "lpf_f0", "lpf_q", "lpf_gain")


class Failed(Exception):
    pass


# ---- CI's transistor figures --------------------------------------------------------------------

def read_values(path):
    """[(row, where, value)] of a sign-off run's spec/values.csv."""
    try:
        return [(row, where, value) for row, where, value, _, _ in values_table.read(path)]
    except values_table.ValuesError as error:
        raise Failed(str(error)) from None


def draw_views(path, corners):
    """{row: view} of the transistor rows drawn from, read from the runs beside values.csv."""
    try:
        entries = values_table.read(path)
        views = deck_view.Views({bench: "deck" for bench in DRAW_BENCHES.values()})
        found = {}
        for row, bench in DRAW_BENCHES.items():
            mine = [(where, netlist) for name, where, _, _, netlist in entries
                    if name == row and where.split(",")[0].split()[0] in corners]
            view = views.row(os.path.dirname(os.path.abspath(path)), row, bench, mine)
            if view:
                found[row] = view
        return found
    except (values_table.ValuesError, deck_view.ViewError) as error:
        raise Failed(str(error)) from None


def digest(path):
    with open(path, "rb") as stream:
        return hashlib.sha256(stream.read()).hexdigest()[:12]


def samples(values, row, corner):
    """The per-sample values of a row at a corner ('tt sample 3')."""
    found = [value for name, where, value in values if name == row and where.startswith(f"{corner} sample ")]
    if len(found) < 2:
        raise Failed(f"values.csv has {len(found)} samples of {row} at {corner}")
    return found


def sigma_row(values, rows, corner):
    """The sigma that one of the rows states at a corner ('slow, sigma of 40 samples')."""
    found = [value for name, where, value in values if name in rows and where.startswith(f"{corner}, sigma of ")]
    if len(found) != 1:
        raise Failed(f"values.csv gives {len(found)} sigmas of {' or '.join(rows)} at {corner}")
    return found[0]


def draws(values, corner):
    """Mean and sigma of the raw offset (trim.vos_raw_mv), the latch's offset sigma (latch.vos_mv) and
    the DAC unit's relative sigma at a corner. The unit's sigma takes every sampled worst DNL
    (dnl.dnl_lsb) as the mid-code step's, whose sigma is sqrt(63) units, so it errs on the high side."""
    raw = samples(values, "offset_raw", corner)
    dnl = samples(values, "trim_dnl", corner)
    lpf = samples(values, "lpf_offset", corner)
    return {
        "mean_raw_mv": statistics.fmean(raw),
        "sigma_raw_mv": statistics.stdev(raw),
        "sigma_latch_mv": sigma_row(values, ("latch_offset_sigma", "latch_offset_sigma_corners"), corner),
        "sigma_unit": math.sqrt(statistics.fmean(x * x for x in dnl) / 63),
        "mean_lpf_mv": statistics.fmean(lpf),
        "sigma_lpf_mv": statistics.stdev(lpf),
        "raw_samples": len(raw),
        "dnl_samples": len(dnl),
        "lpf_samples": len(lpf),
    }


def read_parameters(path):
    """{name: value} of a model parameter file written by the model bench."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise Failed(f"cannot read {path}: {error.strerror}") from None
    parameters = {}
    for number, words in enumerate(lines, 1):
        try:
            if len(words) != 2:
                raise ValueError
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise Failed(f"{path} line {number}: not 'name value'") from None
    for name in ("a0", "lsb", *FILTER_PARAMETERS):
        if name not in parameters:
            raise Failed(f"{path} lacks {name}")
    return parameters


# ---- wake-ups ----------------------------------------------------------------------------------------

def draw_arguments(draw):
    """The runner's draw arguments; the raw offset is referred to the amplifier input."""
    return [f"+mean_raw_mv={draw['mean_raw_mv'] * draw['input_factor']:.6f}",
            f"+sigma_raw_mv={draw['sigma_raw_mv'] * draw['input_factor']:.6f}",
            f"+sigma_latch_mv={draw['sigma_latch_mv']:.6f}", f"+sigma_unit={draw['sigma_unit']:.6f}",
            f"+mean_lpf_mv={draw['mean_lpf_mv']:.6f}", f"+sigma_lpf_mv={draw['sigma_lpf_mv']:.6f}"]


def run_model(program, params_path, arguments):
    done = subprocess.run(["vvp", "-n", program, f"+model_params={params_path}", *arguments],
                          capture_output=True, text=True)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise Failed(f"the model's wake-ups failed: {(done.stdout + done.stderr).strip()[:300]}")


def run_wakes(program, params_path, draw, wakes, seed, out_path):
    run_model(program, params_path, [f"+wakes={wakes}", f"+seed={seed}", *draw_arguments(draw), f"+out={out_path}"])
    return read_wakes(out_path, wakes)


def run_levels(program, params_path, draw, levels, count, seed, out_path):
    """Wake-ups held at zero deflection (levels 1) or at the five linearity levels (levels 5)."""
    run_model(program, params_path, [f"+levels={levels}", f"+count={count}", f"+seed={seed}", *draw_arguments(draw),
                                     f"+out={out_path}"])
    return read_levels(out_path, count, (0.0,) if levels == 1 else LINEARITY_LEVELS_FF)


def read_wakes(path, wakes):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or list(rows[0].keys()) != WAKE_COLUMNS:
        raise Failed(f"{path}: the columns are not {','.join(WAKE_COLUMNS)}")
    if len(rows) != wakes:
        raise Failed(f"{path}: {len(rows)} wake-ups, not {wakes}")
    try:
        return [{name: float(row[name]) for name in WAKE_COLUMNS} for row in rows]
    except (TypeError, ValueError):
        raise Failed(f"{path}: a value is not a number") from None


def read_levels(path, count, levels_ff):
    """[[row of each level] of each wake-up]; every wake-up must give every level, in order."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or list(rows[0].keys()) != LEVEL_COLUMNS:
        raise Failed(f"{path}: the columns are not {','.join(LEVEL_COLUMNS)}")
    try:
        rows = [{name: float(row[name]) for name in LEVEL_COLUMNS} for row in rows]
    except (TypeError, ValueError):
        raise Failed(f"{path}: a value is not a number") from None
    if len(rows) != count * len(levels_ff):
        raise Failed(f"{path}: {len(rows)} rows, not {count} wake-ups of {len(levels_ff)} levels")
    wakes = [rows[k:k + len(levels_ff)] for k in range(0, len(rows), len(levels_ff))]
    for number, wake_rows in enumerate(wakes):
        if [row["wake"] for row in wake_rows] != [number] * len(levels_ff) or \
                any(abs(row["delta_ff"] - level) > 1e-6 for row, level in zip(wake_rows, levels_ff)):
            raise Failed(f"{path}: wake-up {number} does not give the levels {levels_ff} in order")
    return wakes


def linearity(points):
    """(slope, offset, worst deviation in % of full scale) of [(delta, output)] against its least-squares
    line; full scale is the line's span over the deltas given."""
    if len(points) < 3:
        raise Failed(f"a linearity needs three levels or more, not {len(points)}")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    offset = mean_y - slope * mean_x
    span = abs(slope) * (max(x for x, _ in points) - min(x for x, _ in points))
    if span == 0:
        raise Failed("the output does not move with the deflection")
    worst = max((y - offset - slope * x for x, y in points), key=abs)
    return slope, offset, worst / span * 100


def summary(numbers):
    ordered = sorted(numbers)
    at = lambda share: ordered[min(len(ordered) - 1, int(share * len(ordered)))]
    return {"mean": statistics.fmean(numbers), "sigma": statistics.pstdev(numbers), "min": ordered[0],
            "p01": at(0.001), "p50": at(0.5), "p99": at(0.999), "max": ordered[-1]}


def yields(wakes):
    """Shares of wake-ups within each limit, and within both."""
    offset = [abs(w["vos_cal_mv"]) <= VOS_LIMIT_MV for w in wakes]
    settle = [w["t_settle_us"] <= SETTLE_LIMIT_US for w in wakes]
    search = [SEARCH_BOUNDS[0] <= w["search_err_codes"] <= SEARCH_BOUNDS[1] for w in wakes]
    both = [a and b for a, b in zip(offset, settle)]
    share = lambda flags: sum(flags) / len(flags)
    return {"offset": share(offset), "settle": share(settle), "search": share(search), "both": share(both)}


def histogram(per_corner, width=BIN_MV):
    """[(low, high, {corner: count})] over the calibrated offsets of every corner."""
    everything = [w["vos_cal_mv"] for wakes in per_corner.values() for w in wakes]
    low = math.floor(min(everything) / width)
    high = math.floor(max(everything) / width)
    tallies = {corner: collections.Counter(math.floor(w["vos_cal_mv"] / width) for w in wakes)
               for corner, wakes in per_corner.items()}
    return [(k * width, (k + 1) * width, {corner: tally[k] for corner, tally in tallies.items()})
            for k in range(low, high + 1)]


# ---- report --------------------------------------------------------------------------------------------

def offset_figures(offset_wakes):
    """Baseband offsets (mV) of the wake-ups held at zero deflection."""
    return [rows[0]["bb_mv"] for rows in offset_wakes]


def linearity_figures(level_wakes):
    """[(sensitivity in mV/fF, worst deviation in % of full scale, ripple at full scale in mV)] a wake-up."""
    found = []
    for rows in level_wakes:
        slope, _, worst = linearity([(row["delta_ff"], row["bb_mv"]) for row in rows])
        ripple = max(row["ripple_mv"] for row in rows if abs(row["delta_ff"]) == max(LINEARITY_LEVELS_FF))
        found.append((slope, worst, ripple))
    return found


def report(per_corner, offsets_of, levels_of, draw_of, parameters_of, counts, source, stamp, views):
    wakes, offset_count, linearity_count = counts
    view_words = [f"{row} from the {DRAW_BENCHES[row]} bench ({view})" for row, view in views.items()]
    lines = ["# Gurmic model statistics", "",
             "Generated by `make model-stats` (model/model_stats.py); not edited by hand.", "",
             f"These figures were made by {run_stamp.words(stamp)}, started at {stamp['date']}, with "
             f"{wakes:,} wake-ups a corner for the trim, {offset_count:,} for the baseband offset and "
             f"{linearity_count:,} for the linearity. They are model figures.", "",
             "## 1. Draws", "",
             f"Each corner runs {wakes:,} wake-ups of the real-number model (model/gurmic_model.sv with the real "
             "gurmic_ctrl inside) on the parameters that the model bench took from block runs at that corner. "
             "Each wake-up draws the raw offset, the latch's offset and every trim DAC unit from the "
             f"transistor runs' figures in {source}, with a fixed seed a corner, and starts at a "
             "random phase of the clock and carrier. The raw offset is referred to the amplifier input "
             "through the model's own gain. The wake-ups of the baseband offset and the linearity draw the "
             "filter's own offset at its output as well. The rows drawn from are "
             + ", ".join(view_words[:-1]) + " and " + view_words[-1]
             + ", each view read from the decks of the row's runs. The table gives the figures drawn from.", "",
             "| corner | raw offset mean (mV) | raw offset sigma (mV) | samples | latch sigma (mV) | DAC unit sigma | DNL samples | trim step (mV) | seed |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, draw in draw_of.items():
        lines.append(f"| {corner} | {draw['mean_raw_mv']:.3f} | {draw['sigma_raw_mv']:.3f} | {draw['raw_samples']} | "
                     f"{draw['sigma_latch_mv']:.3f} | {draw['sigma_unit']:.4f} | {draw['dnl_samples']} | "
                     f"{parameters_of[corner]['lsb'] * 1e3:.4f} | {CORNERS[corner]} |")
    lines += ["", "The filter's offset is drawn from the following figures.", "",
              "| corner | filter offset mean (mV) | filter offset sigma (mV) | samples | filter (pole, f0, q, gain) | seeds |",
              "|---|---|---|---|---|---|"]
    for corner, draw in draw_of.items():
        parameters = parameters_of[corner]
        lines.append(f"| {corner} | {draw['mean_lpf_mv']:.3f} | {draw['sigma_lpf_mv']:.3f} | {draw['lpf_samples']} | "
                     f"{parameters['lpf_pole'] / 1e3:.2f} kHz, {parameters['lpf_f0'] / 1e3:.2f} kHz, "
                     f"{parameters['lpf_q']:.3f}, {parameters['lpf_gain']:.3f} | "
                     f"{CORNERS[corner] + OFFSET_SEED}, {CORNERS[corner] + LINEARITY_SEED} |")
    lines += ["", "## 2. Results", "",
              "The calibrated offset is the mean output over the last whole carrier period; the search error is "
              "the found code less the code where a straight line through the drawn trim characteristic "
              "crosses zero; the settling time runs from enable to the output within 1%, judged pulse by "
              "pulse as the chan bench judges it.", "",
              "| corner | figure | mean | sigma | min | 0.1% | median | 99.9% | max |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, runs in per_corner.items():
        for name, label in (("vos_cal_mv", "calibrated offset (mV)"), ("search_err_codes", "search error (codes)"),
                            ("t_settle_us", "settling time (us)")):
            s = summary([w[name] for w in runs])
            lines.append(f"| {corner} | {label} | {s['mean']:.4f} | {s['sigma']:.4f} | {s['min']:.4f} | {s['p01']:.4f} | "
                         f"{s['p50']:.4f} | {s['p99']:.4f} | {s['max']:.4f} |")
    lines += ["", "## 3. Yield", "",
              f"The yield is the share of wake-ups within the specification's limits: calibrated offset within "
              f"{VOS_LIMIT_MV:g} mV and settling within {SETTLE_LIMIT_US:g} us, with the project's search bound "
              f"({SEARCH_BOUNDS[0]} to {SEARCH_BOUNDS[1]} codes) beside them.", "",
              "| corner | offset | settling | both | search bound |", "|---|---|---|---|---|"]
    for corner, runs in per_corner.items():
        y = yields(runs)
        lines.append(f"| {corner} | {y['offset'] * 100:.2f}% | {y['settle'] * 100:.2f}% | {y['both'] * 100:.2f}% | {y['search'] * 100:.2f}% |")
    lines += ["", "## 4. Baseband offset", "",
              "Each wake-up of the offset run stays at zero deflection from the release on. The TIA's residual "
              "offset after the trim reaches the filter chopped by the demodulator, and the filter adds its own. "
              "The baseband offset is the mean of bbp - bbn over one carrier period, taken after twelve of the "
              "filter's slowest time constants. The table gives it with its share within the project's "
              f"bb_offset limit of -{BB_VOS_LIMIT_MV:g} to {BB_VOS_LIMIT_MV:g} mV.", "",
              "| corner | mean (mV) | sigma (mV) | min (mV) | max (mV) | within limit |", "|---|---|---|---|---|---|"]
    for corner, offsets in offsets_of.items():
        s = summary(offsets)
        inside = sum(abs(x) <= BB_VOS_LIMIT_MV for x in offsets) / len(offsets)
        lines.append(f"| {corner} | {s['mean']:.4f} | {s['sigma']:.4f} | {s['min']:.4f} | {s['max']:.4f} | "
                     f"{inside * 100:.2f}% |")
    lines += ["", "## 5. Linearity", "",
              "Each wake-up of the linearity run is held in turn at "
              + ", ".join(f"{level:+g}" for level in LINEARITY_LEVELS_FF)
              + " fF, each level for twelve of the filter's slowest time constants, and the mean of bbp - bbn is "
              "taken over one carrier period at each. The linearity is the largest deviation of the five means "
              "from their least-squares line, in percent of that line's span from -10 to +10 fF. The model's "
              "TIA, demodulator and filter are linear, so this figure bounds the model's own settling and "
              "ripple residue, and the transistors' compression is not in it. The ripple is peak to peak "
              "over the period at +10 fF.", "",
              "| corner | sensitivity min (mV/fF) | sensitivity max (mV/fF) | worst linearity (% of full scale) | "
              "ripple max (mV) |", "|---|---|---|---|---|"]
    for corner, level_wakes in levels_of.items():
        found = linearity_figures(level_wakes)
        worst = max((w for _, w, _ in found), key=abs)
        lines.append(f"| {corner} | {min(s for s, _, _ in found):.4f} | {max(s for s, _, _ in found):.4f} | "
                     f"{worst:+.2e} | {max(r for _, _, r in found):.4f} |")
    lines += ["", "The histogram of the calibrated offset is written to `build/model_stats/vos_cal_histogram.csv` "
              f"({BIN_MV:g} mV bins). These are model figures, not transistor results.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up statistics of the channel model")
    parser.add_argument("--values", required=True, help="spec/values.csv of a sign-off run")
    parser.add_argument("--params", required=True, help="folder of the model bench's runs, one folder a corner")
    parser.add_argument("--wakes", type=int, default=10000)
    parser.add_argument("--offset-wakes", type=int, default=1000)
    parser.add_argument("--linearity-wakes", type=int, default=100)
    parser.add_argument("--out", required=True, help="folder for the wake-up tables and the histogram")
    parser.add_argument("--doc", required=True, help="markdown file to write")
    parser.add_argument("--source", required=True, help="words for the report that say which sign-off run gave the values")
    args = parser.parse_args(argv)
    try:
        stamp = run_stamp.read(args.out)
        values = read_values(args.values)
        views = draw_views(args.values, CORNERS)
        program = os.path.join(args.out, "gurmic_model_run.vvp")
        built = subprocess.run(["iverilog", "-g2012", "-o", program, *(os.path.join(ROOT, s) for s in SOURCES)],
                               capture_output=True, text=True)
        if built.returncode:
            raise Failed(f"iverilog: {built.stderr.strip()[:300]}")
        draw_of, parameters_of = {}, {}
        params_of = {corner: os.path.join(args.params, corner, "model_params.txt") for corner in CORNERS}
        model_views = deck_view.Views({"model": "command"})
        for corner in CORNERS:
            model_views.run(os.path.join(args.params, corner), "model")
            parameters_of[corner] = read_parameters(params_of[corner])
            draw_of[corner] = draws(values, corner)
            draw_of[corner]["input_factor"] = (1 + parameters_of[corner]["a0"]) / parameters_of[corner]["a0"]
        # the three long trim runs first, so that the short baseband runs fill in behind them
        with concurrent.futures.ThreadPoolExecutor(3) as pool:
            trims = {corner: pool.submit(run_wakes, program, params_of[corner], draw_of[corner], args.wakes,
                                         CORNERS[corner], os.path.join(args.out, f"wakes_{corner}.csv"))
                     for corner in CORNERS}
            offsets = {corner: pool.submit(run_levels, program, params_of[corner], draw_of[corner], 1,
                                           args.offset_wakes, CORNERS[corner] + OFFSET_SEED,
                                           os.path.join(args.out, f"offsets_{corner}.csv"))
                       for corner in CORNERS}
            levels = {corner: pool.submit(run_levels, program, params_of[corner], draw_of[corner], 5,
                                          args.linearity_wakes, CORNERS[corner] + LINEARITY_SEED,
                                          os.path.join(args.out, f"levels_{corner}.csv"))
                      for corner in CORNERS}
            per_corner = {corner: job.result() for corner, job in trims.items()}
            offsets_of = {corner: offset_figures(job.result()) for corner, job in offsets.items()}
            levels_of = {corner: job.result() for corner, job in levels.items()}
    except (Failed, run_stamp.StampError, deck_view.ViewError) as error:
        print(f"model-stats: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(args.out, "vos_cal_histogram.csv"), "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["low_mv", "high_mv", *CORNERS])
        for low, high, counts in histogram(per_corner):
            table.writerow([f"{low:.3f}", f"{high:.3f}", *(counts[c] for c in CORNERS)])
    source = f"{args.source} (`{args.values}`, sha256 {digest(args.values)})"
    text = report(per_corner, offsets_of, levels_of, draw_of, parameters_of,
                  (args.wakes, args.offset_wakes, args.linearity_wakes), source, stamp, views)
    with open(args.doc, "w") as stream:
        stream.write(text)
    for corner, runs in per_corner.items():
        y = yields(runs)
        s = summary([w["vos_cal_mv"] for w in runs])
        b = summary(offsets_of[corner])
        worst = max((w for _, w, _ in linearity_figures(levels_of[corner])), key=abs)
        print(f"{corner}: vos_cal {s['mean']:.3f} +- {s['sigma']:.3f} mV (worst {max(abs(s['min']), abs(s['max'])):.3f}), "
              f"yield {y['both'] * 100:.2f}%, baseband offset {b['mean']:.3f} +- {b['sigma']:.3f} mV, "
              f"linearity {worst:+.2e}% of full scale")
    return 0


if __name__ == "__main__":
    sys.exit(main())
