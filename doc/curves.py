#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# curves.py  Datasheet curves from the benches' run folders
# ------------------------------------------------------------------------------------------------
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import deck_view  # noqa: E402
import doc_block  # noqa: E402
import run_stamp  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
SIZE = (6.0, 3.6)
DPI = 100
VIEW_NOTES = {deck_view.EXTRACTED: "TIA core extracted (capacitance only), other cells schematic",
              deck_view.SCHEMATIC: "schematic cells only"}
CURVES_MARKS = ("<!-- curves: begin -->", "<!-- curves: end -->")
HISTOGRAM_MARKS = ("<!-- histogram: begin -->", "<!-- histogram: end -->")


class Missing(Exception):
    pass


def pyplot():
    """matplotlib, imported only to plot, so that the readers and captions need none."""
    try:
        import matplotlib
    except ImportError:
        raise Missing("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


# ---- run folders and tables --------------------------------------------------------------------

def run_folder(root, bench, corner):
    return os.path.join(root, f"{bench}-{corner}", "spec", bench, corner)


def figure_view(root, bench, corners):
    """The one view of a curve's runs, read from their decks."""
    try:
        views = {deck_view.deck_view(run_folder(root, bench, corner), bench) for corner in corners}
    except deck_view.ViewError as error:
        raise Missing(str(error)) from None
    if len(views) != 1:
        raise Missing(f"the {bench} runs disagree in their view ({', '.join(sorted(views))})")
    return views.pop()


def read_stamp(folder):
    try:
        return run_stamp.read(folder)
    except run_stamp.StampError as error:
        raise Missing(str(error)) from None


def record(stamp):
    """The run in a footnote's words."""
    tree = "" if stamp["tree"] == "clean" else " with uncommitted changes"
    return f"{stamp['command']}, commit {stamp['commit']}{tree}, {stamp['day']}"


def rewrite(document, marks, text):
    """Puts the text between the document's two markers."""
    try:
        doc_block.rewrite(document, marks[0], marks[1], text)
    except doc_block.BlockError as error:
        raise Missing(str(error)) from None


def corner_label(folder, corner):
    """The corner's name with its process, supply and temperature, from the title line that
    signoff gives the run's deck (for example "* run at ss, 1.08 V, -20 C, res wcs, cap wcs")."""
    try:
        process, supply, temperature, passives = deck_view.run_corner(folder)
    except deck_view.ViewError as error:
        raise Missing(str(error)) from None
    corners = sorted(set(re.findall(r"\b(bcs|wcs|typ)\b", passives)))
    parts = [process, f"{supply:g} V", f"{temperature:g} \u00b0C"] + [f"passives {word}" for word in corners]
    return f"{corner} ({', '.join(parts)})"


def read_table(path):
    """{column: [values]} from a wrdata file written with wr_singlescale and wr_vecnames. A
    complex scale or vector comes as real and imaginary columns; only the real part is kept."""
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise Missing(f"{path}: {error.strerror}") from None
    if len(rows) < 3:
        raise Missing(f"{path} holds fewer than two rows of data")
    names = [name.lower() for name in rows[0]]
    width = len(rows[1])
    if width not in (len(names), 2 * len(names)):
        raise Missing(f"{path}: {width} values a row for {len(names)} names")
    step = width // len(names)
    table = {name: [] for name in names}
    for number, words in enumerate(rows[1:], 2):
        if len(words) != width:
            raise Missing(f"{path} line {number}: {len(words)} values, {width} expected")
        try:
            values = [float(word) for word in words[::step]]
        except ValueError:
            raise Missing(f"{path} line {number}: not a number") from None
        for name, value in zip(names, values):
            table[name].append(value)
    return table


def column(table, path, *names):
    for name in names:
        if name in table:
            return table[name]
    raise Missing(f"{path} has no column {' or '.join(names)}")


def finish(figure, path, note):
    figure.text(0.01, 0.005, note, fontsize=6, color="dimgrey", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    size = os.path.getsize(path)
    if size > 150_000:
        raise Missing(f"{path} is {size // 1000} kB, over the 150 kB allowed")
    print(f"wrote {path} ({size // 1000} kB)")


# ---- transimpedance ----------------------------------------------------------------------------

def corner_curves(axes, root, bench, name, quantity, scale):
    for corner in CORNERS:
        folder = run_folder(root, bench, corner)
        path = os.path.join(folder, name)
        table = read_table(path)
        frequency = column(table, path, "frequency")
        values = [value * scale for value in column(table, path, quantity)]
        axes.loglog(frequency, values, color=COLOURS[corner], label=corner_label(folder, corner))

def plot_transimpedance(root, out, stamp):
    view = figure_view(root, "ac", CORNERS)
    figure, axes = pyplot().subplots(figsize=SIZE)
    corner_curves(axes, root, "ac", "ac_tz.txt", "z", 1e-6)
    for limit in (1.5, 2.5):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8,
                     label="limits 1.5, 2.5 M\u03a9" if limit == 1.5 else None)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Z_T| (M\u03a9)")
    axes.set_title("Differential transimpedance", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, os.path.join(out, "gurmic_transimpedance.png"), f"{VIEW_NOTES[view]}. {record(stamp)}")
    return view


# ---- loop gain ---------------------------------------------------------------------------------

def plot_loop_gain(root, out, stamp):
    view = figure_view(root, "loop", CORNERS)
    figure, (gain, phase) = pyplot().subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for corner in CORNERS:
        folder = run_folder(root, "loop", corner)
        path = os.path.join(folder, "loop_dm.txt")
        table = read_table(path)
        frequency = column(table, path, "frequency")
        label = corner_label(folder, corner)
        gain.semilogx(frequency, [20 * math.log10(value) for value in column(table, path, "tm")],
                      color=COLOURS[corner], label=label)
        phase.semilogx(frequency, column(table, path, "tp"), color=COLOURS[corner], label=label)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("Phase of T (\u00b0)")
    phase.set_xlabel("Frequency (Hz)")
    gain.set_title("Differential loop gain, running state", fontsize=10)
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=8)
    finish(figure, os.path.join(out, "gurmic_loop_gain.png"), f"{VIEW_NOTES[view]}. {record(stamp)}")
    return view


# ---- input-referred noise ----------------------------------------------------------------------

def plot_noise(root, out, stamp):
    view = figure_view(root, "noise", CORNERS)
    figure, axes = pyplot().subplots(figsize=SIZE)
    corner_curves(axes, root, "noise", "noise_in.txt", "inoise_spectrum", 1e15)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise current (fA/\u221aHz)")
    axes.set_title("Input-referred differential noise current", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, os.path.join(out, "gurmic_noise.png"), f"{VIEW_NOTES[view]}. {record(stamp)}")
    return view


# ---- wake-up transient -------------------------------------------------------------------------

def plot_wakeup(root, out, stamp, corner="tt"):
    view = figure_view(root, "chan", [corner])
    folder = run_folder(root, "chan", corner)
    path = os.path.join(folder, "chan.txt")
    table = read_table(path)
    cmp_path = os.path.join(folder, "chan_cmp.txt")
    decisions = read_table(cmp_path)
    time = [value * 1e6 for value in column(table, path, "time")]
    cmp_time = [value * 1e6 for value in column(decisions, cmp_path, "time")]
    vdd = max(column(table, path, "v(en)"))
    half = vdd / 2
    bits = [column(table, path, f"v(xafe.d{bit})") for bit in range(6)]
    code = [sum((bits[bit][i] > half) << bit for bit in range(6)) for i in range(len(time))]
    output = [p - n for p, n in zip(column(table, path, "v(outp)"), column(table, path, "v(outn)"))]

    figure, panels = pyplot().subplots(6, 1, figsize=(6.0, 7.5), sharex=True,
                                  gridspec_kw={"height_ratios": [1, 1.6, 1, 1, 1, 1.8]})
    panels[0].plot(time, column(table, path, "v(en)"), color="black")
    panels[0].set_ylabel("en (V)")
    panels[1].step(time, code, where="post", color="black")
    panels[1].set_ylabel("d (code)")
    panels[1].set_ylim(-2, 66)
    panels[1].set_yticks([0, 16, 32, 48, 64])
    panels[2].plot(time, column(table, path, "v(xafe.cal)"), color="black")
    panels[2].set_ylabel("cal (V)")
    panels[3].plot(cmp_time, column(decisions, cmp_path, "v(cmp)"), color="black", label="cmp")
    panels[3].plot(time, column(table, path, "v(xafe.lclk)"), color="grey", linewidth=0.6,
                   label="lclk")
    panels[3].set_ylabel("latch (V)")
    panels[3].legend(fontsize=7, loc="upper right")
    panels[4].plot(time, column(table, path, "v(excp)"), color="tab:blue", linewidth=1.0,
                   label="excp")
    panels[4].plot(time, column(table, path, "v(excn)"), color="tab:red", linewidth=0.8,
                   linestyle="--", label="excn")
    panels[4].set_ylabel("carrier (V)")
    panels[4].legend(fontsize=7, loc="upper left")
    panels[5].plot(time, [value * 1e3 for value in output], color="black", linewidth=0.6)
    panels[5].set_ylabel("outp \u2212 outn (mV)")
    panels[5].set_xlabel("Time (\u00b5s)")
    panels[0].set_title(f"Wake-up from enable, {corner_label(folder, corner)}", fontsize=10)
    panels[5].set_xlim(0, time[-1])
    for axes in panels:
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
        axes.yaxis.label.set_size(8)
    finish(figure, os.path.join(out, "gurmic_wakeup.png"), f"{VIEW_NOTES[view]}. {record(stamp)}")
    return view


# ---- baseband ----------------------------------------------------------------------------------

def plot_filter(root, out, stamp):
    view = figure_view(root, "lpf", CORNERS)
    figure, axes = pyplot().subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(root, "lpf", corner)
        path = os.path.join(folder, "lpf_h.txt")
        table = read_table(path)
        frequency = column(table, path, "frequency")
        gain = [20 * math.log10(math.hypot(re_, im_)) for re_, im_ in
                zip(column(table, path, "hr"), column(table, path, "hi"))]
        axes.semilogx(frequency, gain, color=COLOURS[corner], label=corner_label(folder, corner))
    axes.axvline(400e3, color="grey", linestyle="--", linewidth=0.8, label="carrier ripple, 400 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|H| (dB)")
    axes.set_title("Baseband filter, TIA output to bbp \u2212 bbn", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, os.path.join(out, "gurmic_filter.png"), f"{VIEW_NOTES[view]}. {record(stamp)}")
    return view


def plot_bb_step(root, out, stamp, corner="tt"):
    view = figure_view(root, "bb", [corner])
    folder = run_folder(root, "bb", corner)
    path = os.path.join(folder, "bb.txt")
    table = read_table(path)
    time = [value * 1e6 for value in column(table, path, "time")]
    output = [(p - n) * 1e3 for p, n in zip(column(table, path, "v(bbp)"), column(table, path, "v(bbn)"))]
    figure, axes = pyplot().subplots(figsize=SIZE)
    axes.plot(time, output, color="black", linewidth=0.6)
    axes.set_xlabel("Time (\u00b5s)")
    axes.set_ylabel("bbp \u2212 bbn (mV)")
    axes.set_title(f"Baseband from enable, delta \u221210 to +10 fF, {corner_label(folder, corner)}", fontsize=10)
    axes.set_xlim(0, time[-1])
    axes.grid(True, linewidth=0.3)
    finish(figure, os.path.join(out, "gurmic_bb_step.png"), f"{VIEW_NOTES[view]}. {record(stamp)}")
    return view


# ---- offset histogram --------------------------------------------------------------------------

def read_histogram(path):
    """Bin edges and {corner: counts} of model-stats' CSV: low_mv, high_mv, then one count column a
    corner. Every corner must hold the same number of wake-ups."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise Missing(f"{path}: {error.strerror}") from None
    if not lines:
        raise Missing(f"{path} is empty")
    header = lines[0].split(",")
    if header[:2] != ["low_mv", "high_mv"] or len(header) < 3:
        raise Missing(f"{path}: header {lines[0]!r}, low_mv,high_mv,CORNER... expected")
    edges, counts = [], {corner: [] for corner in header[2:]}
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != len(header):
            raise Missing(f"{path} line {number}: {len(words)} values, {len(header)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Missing(f"{path} line {number}: not a number") from None
        edges.append((values[0], values[1]))
        for corner, value in zip(header[2:], values[2:]):
            counts[corner].append(value)
    if len(edges) < 2:
        raise Missing(f"{path} holds fewer than two bins")
    totals = {corner: sum(column) for corner, column in counts.items()}
    if len(set(totals.values())) != 1 or not all(totals.values()):
        raise Missing(f"{path}: the corners hold different numbers of wake-ups ({totals})")
    return edges, counts, int(next(iter(totals.values())))


def plot_histogram(path, out_path, stamp):
    edges, counts, wakes = read_histogram(path)
    figure, axes = pyplot().subplots(figsize=SIZE)
    bounds = [low for low, _ in edges] + [edges[-1][1]]
    for corner, column in counts.items():
        axes.stairs(column, bounds, label=corner, color=COLOURS.get(corner, "grey"), linewidth=1.0)
    axes.set_xlabel("Calibrated output offset (mV)")
    axes.set_ylabel("Wake-ups a bin")
    axes.set_title(f"Output offset after trim, model, {wakes:,} wake-ups a corner", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, out_path, f"Real-number model. {record(stamp)}")
    return wakes


# ---- captions ----------------------------------------------------------------------------------

def curves_caption(stamp, views):
    """The datasheet's words on the curves and the runs that made them."""
    text = (f"The curves below were made by {run_stamp.words(stamp)} (doc/curves.py), which ran the "
            f"project's own ac, loop, noise, chan, lpf and bb benches at the tt, slow and fast corners, "
            f"the wake-up and the baseband step at tt only.")
    if set(views.values()) == {deck_view.EXTRACTED}:
        text += (" Every deck behind them simulates the TIA core from its drawn and extracted layout "
                 "(capacitance only) with the other blocks as schematics, as read from each run's deck.")
    else:
        text += " As read from each run's deck, " + ", ".join(
            f"the {bench} curves show the {view} view" for bench, view in views.items()) + "."
    return text + " The footnote of each picture names the same run."


def histogram_caption(stamp, wakes):
    return (f"The offset left after the trim is shown for {wakes:,} wake-ups a corner of the real-number "
            f"model, with the raw offset, the latch offset and the DAC's unit mismatch drawn from the "
            f"spreads of transistor runs (doc/model_stats.md, {run_stamp.words(stamp)}). These are model "
            f"figures.")


USAGE = ("usage: curves.py RUNS_FOLDER PNG_FOLDER [--datasheet DOC] | "
         "curves.py --histogram CSV PNG [--datasheet DOC]")


def main(argv):
    argv = list(argv)
    datasheet = None
    if "--datasheet" in argv:
        at = argv.index("--datasheet")
        if at + 2 != len(argv):
            print(USAGE, file=sys.stderr)
            return 2
        datasheet = argv.pop()
        argv.pop()
    try:
        if len(argv) == 4 and argv[1] == "--histogram":
            stamp = read_stamp(os.path.dirname(os.path.abspath(argv[2])))
            wakes = plot_histogram(argv[2], argv[3], stamp)
            caption, marks = histogram_caption(stamp, wakes), HISTOGRAM_MARKS
        elif len(argv) == 3:
            root, out = argv[1:]
            stamp = read_stamp(root)
            views = {"ac": plot_transimpedance(root, out, stamp), "loop": plot_loop_gain(root, out, stamp),
                     "noise": plot_noise(root, out, stamp), "chan": plot_wakeup(root, out, stamp),
                     "lpf": plot_filter(root, out, stamp), "bb": plot_bb_step(root, out, stamp)}
            caption, marks = curves_caption(stamp, views), CURVES_MARKS
        else:
            print(USAGE, file=sys.stderr)
            return 2
        print(f"caption: {caption}")
        if datasheet:
            rewrite(datasheet, marks, caption)
    except Missing as error:
        print(f"curves: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
