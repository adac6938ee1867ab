#!/usr/bin/env python3
# ================================================================================================
# model_bench.py  Model parameters from block runs, model against transistors
# ================================================================================================
import cmath
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
MODEL_SOURCES = ["rtl/gurmic_ctrl.sv", "model/gurmic_model.sv", "model/gurmic_model_run.sv"]
WAKE_OFFSET_MV = 1.0
LPF_DECK = "lpf.sp"
LPF_FIGURES = ["pole_khz", "f0_khz", "q", "gain_vv"]
# The gain fit keeps the sweep down to |A| = 2, where the loop gain (|A| times C_F/(C_F + C_in), about
# 0.035) is below 0.1. Further out the gain falls faster than three poles can follow, and fitting it
# there left 6 to 8% of error on |A| between 0.3 and 10 MHz.
FIT_FLOOR = 2.0
POLE_CEILING = 100       # highest fitted pole, in multiples of the fit band's top frequency
FIT_LIMIT_RMS = 0.1     # largest rms misfit of ln|A| and of the phase (rad) that is accepted


class Failed(Exception):
    pass


# ---- decks ----------------------------------------------------------------------------------------

def compose(deck_text, header, netlist, listed):
    """A bench deck as a command runs it: the corner's header and the cells from signoff, no
    includes of the cells in listed (which the netlist holds), the other includes by absolute
    path."""
    lines = deck_text.split("\n")
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise Failed("a deck needs its title line")
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        cell = re.match(r"(?i)\.include\s+['\"]?\S*\.\./cells/(\w+)\.sp", line)
        if cell and cell[1] in listed:
            continue
        match = re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not os.path.isabs(match[1]):
            line = f'.include "{os.path.normpath(os.path.join(BENCHES, match[1]))}"'
        out.append(line)
    return "\n".join(out) + "\n"


def listed_cells(netlist):
    """Names of the subcircuits that signoff's netlist defines."""
    with open(netlist) as stream:
        names = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", stream.read()))
    if not names:
        raise Failed(f"{netlist} defines no subcircuit")
    return names


LOG_ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                        r"Transient op|no such vector|Undefined parameter")


def run_deck(name, text, folder):
    """Runs one deck in folder; the log's text, or Failed on any error in it."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as stream:
        stream.write(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        output = stream.read()
    found = LOG_ERRORS.search(output)
    if done.returncode or found:
        raise Failed(f"{name}: ngspice " + (f"printed '{found[0].strip()}'" if found else f"exited with {done.returncode}")
                     + f"; see {log}")
    return output


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(text, names):
    """{name: value} of lines 'name = number'; each name must be there once, as a finite number."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise Failed(f"'{name} = number' was printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise Failed(f"{name} is not a number: {found[0]!r}")
        values[name] = float(found[0])
    return values


def read_gain(path):
    """[(frequency, complex gain)] from a wrdata file with the columns frequency, a_re, a_im."""
    with open(path) as stream:
        rows = [line.split() for line in stream if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != ["frequency", "a_re", "a_im"]:
        raise Failed(f"{path}: the header is not 'frequency a_re a_im'")
    points = []
    for number, words in enumerate(rows[1:], 2):
        if len(words) != 3 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise Failed(f"{path} line {number}: not three numbers")
        frequency, real, imag = map(float, words)
        points.append((frequency, complex(real, imag)))
    if len(points) < 20 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise Failed(f"{path}: fewer than 20 points, or frequency not increasing")
    return points


# ---- fitting ----------------------------------------------------------------------------------------

def three_poles(frequency, a0, poles):
    gain = complex(a0)
    for pole in poles:
        gain /= complex(1.0, frequency / pole)
    return gain


def unwrapped_phase(gains):
    phases, last = [], 0.0
    for gain in gains:
        phase = cmath.phase(gain)
        phase += 2 * math.pi * round((last - phase) / (2 * math.pi))
        phases.append(phase)
        last = phase
    return phases


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for k in range(size):
        pivot = max(range(k, size), key=lambda i: abs(rows[i][k]))
        rows[k], rows[pivot] = rows[pivot], rows[k]
        if rows[k][k] == 0:
            raise Failed("the gain fit is singular")
        for i in range(k + 1, size):
            factor = rows[i][k] / rows[k][k]
            rows[i] = [a - factor * b for a, b in zip(rows[i], rows[k])]
    result = [0.0] * size
    for k in reversed(range(size)):
        result[k] = (rows[k][size] - sum(rows[k][j] * result[j] for j in range(k + 1, size))) / rows[k][k]
    return result


def fit_gain(points, floor=FIT_FLOOR):
    """(a0, [f1, f2, f3], rms misfit): A(f) = a0 / prod(1 + j f/fk), by Levenberg-Marquardt on
    ln|A| and the unwrapped phase, over the points down to |A| = floor."""
    kept = []
    for frequency, gain in points:
        if abs(gain) < floor:
            break
        kept.append((frequency, gain))
    if len(kept) < 10:
        raise Failed(f"the gain falls below {floor} within {len(kept)} points")
    frequencies = [f for f, _ in kept]
    magnitudes = [math.log(abs(g)) for _, g in kept]
    phases = unwrapped_phase([g for _, g in kept])
    if abs(phases[0]) > 0.5 or kept[0][1].real <= 0:
        raise Failed(f"the gain at {frequencies[0]:g} Hz is {kept[0][1]:.4g}, not a positive real")

    a0 = abs(kept[0][1])
    f1 = next((f for f, g in kept if abs(g) < a0 / math.sqrt(2)), frequencies[-1] / 100)
    params = [math.log(a0), math.log(f1), math.log(max(30 * f1, frequencies[-1] / 3)), math.log(frequencies[-1] * 2)]

    def residuals(p):
        out = []
        for f, m, ph in zip(frequencies, magnitudes, phases):
            model = p[0] - sum(0.5 * math.log1p((f / math.exp(q)) ** 2) for q in p[1:])
            angle = -sum(math.atan(f / math.exp(q)) for q in p[1:])
            out += [model - m, angle - ph]
        return out

    def jacobian(p):
        rows = []
        for f in frequencies:
            ratios = [f / math.exp(q) for q in p[1:]]
            rows.append([1.0] + [r * r / (1 + r * r) for r in ratios])
            rows.append([0.0] + [r / (1 + r * r) for r in ratios])
        return rows

    damping = 1e-3
    cost = sum(r * r for r in residuals(params))
    for _ in range(200):
        res, jac = residuals(params), jacobian(params)
        normal = [[sum(row[i] * row[j] for row in jac) for j in range(4)] for i in range(4)]
        gradient = [-sum(row[i] * r for row, r in zip(jac, res)) for i in range(4)]
        for i in range(4):
            normal[i][i] *= 1 + damping
        step = solve(normal, gradient)
        trial = [p + s for p, s in zip(params, step)]
        try:
            trial_cost = sum(r * r for r in residuals(trial))
        except (OverflowError, ZeroDivisionError):
            trial_cost = math.inf
        if trial_cost < cost:
            params, damping = trial, damping / 3
            if cost - trial_cost < 1e-14 * max(cost, 1e-30):
                cost = trial_cost
                break
            cost = trial_cost
        else:
            damping *= 5
            if damping > 1e8:
                break
    rms = math.sqrt(cost / (2 * len(frequencies)))
    # A pole that the fit pushes far past its band is not in the data; left at 1e111 Hz it made the
    # model's discretisation return NaN, so it is held at POLE_CEILING times the band's top.
    ceiling = POLE_CEILING * frequencies[-1]
    return math.exp(params[0]), sorted(min(math.exp(q), ceiling) for q in params[1:]), rms


# ---- model ------------------------------------------------------------------------------------------

def filter_parameters(text):
    """The filter's entries of the parameter file from the lpf deck's log: the passive pole and
    the biquad's f0 in Hz, its q and the differential DC gain. The gain keeps its sign, so that an
    inverting filter shows as a negative baseband sensitivity."""
    lpf = printed(text, LPF_FIGURES)
    for name in ("pole_khz", "f0_khz", "q"):
        if lpf[name] <= 0:
            raise Failed(f"lpf {name} is {lpf[name]:g}, not positive")
    if lpf["gain_vv"] == 0:
        raise Failed("lpf gain_vv is 0")
    return {"lpf_pole": lpf["pole_khz"] * 1e3, "lpf_f0": lpf["f0_khz"] * 1e3, "lpf_q": lpf["q"],
            "lpf_gain": lpf["gain_vv"]}


def lpf_sections(folder):
    """The filter's section poles, which benches/lpf_post.py fits to the response that the lpf deck
    wrote into folder."""
    done = subprocess.run([sys.executable, os.path.join(BENCHES, "lpf_post.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=folder))
    if done.returncode:
        raise Failed(f"lpf_post.py exited with {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def lpf_deck():
    """Path of the lpf deck, which the filter's parameters must come from."""
    path = os.path.join(BENCHES, LPF_DECK)
    if not os.path.isfile(path):
        raise Failed(f"{path} is missing, and the filter's parameters come only from the lpf deck")
    return path


def model_parameters(gain_fit, network, trim, t_bias_us, vdd, lpf):
    """The model's parameter file entries, in SI units.

    The trim step and the calibration gain are output figures at DC. Through the model's own
    equations the step at the amplifier input is lsb_run (1 + a0)/a0, and a calibration gain G
    means R_p/(R_F + R_p) = k = ((1 + a0)/G - 1)/a0, so R_p = R_F k/(1 - k)."""
    a0, poles, _ = gain_fit
    k = ((1 + a0) / trim["cal_gain"] - 1) / a0
    if not 0 < k < 1:
        raise Failed(f"calibration gain {trim['cal_gain']:g} with a0 = {a0:g} gives no R_p")
    return {
        "a0": a0, "f_p1": poles[0], "f_p2": poles[1], "f_p3": poles[2],
        "r_f": network["rf_ohm"], "c_f": network["cf_farad"], "c_in": network["cin_farad"],
        "r_p": network["rf_ohm"] * k / (1 - k),
        "lsb": trim["lsb_run_v"] * (1 + a0) / a0,
        "t_bias": t_bias_us * 1e-6,
        "i_pd": trim["i_pd"], "i_cal": trim["i_cal"], "i_run": trim["i_run"],
        "vdd": vdd,
        **lpf,
    }


def write_parameters(path, parameters):
    with open(path, "w") as stream:
        for name, value in parameters.items():
            stream.write(f"{name} {value:.9e}\n")


def run_model(folder, params_path, arguments):
    program = os.path.join(folder, "gurmic_model_run.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    built = subprocess.run(["iverilog", "-g2012", "-o", program, *sources], capture_output=True, text=True)
    if built.returncode:
        raise Failed(f"iverilog: {built.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", program, f"+model_params={params_path}", *arguments],
                          capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise Failed(f"the model run exited with {done.returncode}; see {folder}/model.log")
    return done.stdout


def idle_currents(text):
    """{i_pd, i_cal, i_run} in A from the idle deck's log; each must be a positive current drawn
    from vdd, and a running state must draw more than power-down."""
    currents = printed(text, ["i_pd", "i_cal", "i_run"])
    for name, value in currents.items():
        if value <= 0:
            raise Failed(f"{name} is {value:g} A: no current drawn from vdd")
    if min(currents["i_cal"], currents["i_run"]) <= currents["i_pd"]:
        raise Failed(f"the running states draw no more than power-down: {currents}")
    return currents


def error_pct(model, transistors):
    if transistors <= 0:
        raise Failed(f"the transistors' transimpedance is {transistors:g}")
    return (model - transistors) / transistors * 100


# ---- bench ------------------------------------------------------------------------------------------

def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: the signoff environment lacks {error}", file=sys.stderr)
        return 1
    try:
        lpf_deck()
        listed = listed_cells(netlist)

        def deck(name):
            with open(os.path.join(BENCHES, name)) as stream:
                return compose(stream.read(), header, netlist, listed)

        # block simulations
        opened = run_deck("model_open", deck("model_open.sp"), folder)
        network = printed(opened, ["rf_ohm", "cf_farad", "cin_farad"])
        trim = printed(opened, ["lsb_run_v", "cal_gain"])
        trim.update(idle_currents(run_deck("model_idle", deck("model_idle.sp"), folder)))
        gain_fit = fit_gain(read_gain(os.path.join(folder, "model_gain.txt")))
        if gain_fit[2] > FIT_LIMIT_RMS:
            raise Failed(f"three poles leave an rms misfit of {gain_fit[2]:.3f} on the open-loop gain")
        t_bias_us = printed(run_deck("model_start", deck("start.sp"), folder), ["t_bias_us"])["t_bias_us"]
        lpf_log = run_deck("model_lpf", deck(LPF_DECK), folder)
        lpf = filter_parameters(lpf_log + "\n" + lpf_sections(folder))

        # the model
        parameters = model_parameters(gain_fit, network, trim, t_bias_us, vdd, lpf)
        params_path = os.path.join(folder, "model_params.txt")
        write_parameters(params_path, parameters)
        model = printed(run_model(folder, params_path, ["+ac", f"+vos_raw_mv={WAKE_OFFSET_MV}", "+bb"]),
                        ["tz_mohm", "bw_mhz", "vos_cal_mv", "code", "search_err_codes", "t_settle_us",
                         "bb_sens_mv_ff", "bb_vos_mv", "bb_ripple_mv"])

        # the transistors' figure, which the model never sees
        transistors = printed(run_deck("model_ac", deck("ac.sp"), folder), ["tz_mohm", "bw_mhz"])
    except (Failed, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures = {
        "tz_err_pct": error_pct(model["tz_mohm"], transistors["tz_mohm"]),
        "tz_mohm": model["tz_mohm"],
        "bw_mhz": model["bw_mhz"],
        "tz_transistors_mohm": transistors["tz_mohm"],
        "bw_transistors_mhz": transistors["bw_mhz"],
        "a0": parameters["a0"],
        "f_p1_khz": parameters["f_p1"] / 1e3,
        "f_p2_mhz": parameters["f_p2"] / 1e6,
        "f_p3_mhz": parameters["f_p3"] / 1e6,
        "fit_rms": gain_fit[2],
        "rf_mohm": parameters["r_f"] / 1e6,
        "cf_ff": parameters["c_f"] * 1e15,
        "cin_pf": parameters["c_in"] * 1e12,
        "rp_kohm": parameters["r_p"] / 1e3,
        "lsb_mv": parameters["lsb"] * 1e3,
        "t_bias_us": t_bias_us,
        "i_run_ua": parameters["i_run"] * 1e6,
        "i_cal_ua": parameters["i_cal"] * 1e6,
        "i_pd_na": parameters["i_pd"] * 1e9,
        "wake_vos_raw_mv": WAKE_OFFSET_MV,
        "wake_vos_cal_mv": model["vos_cal_mv"],
        "wake_code": model["code"],
        "wake_t_settle_us": model["t_settle_us"],
        "bb_sens_mv_ff": model["bb_sens_mv_ff"],
        "bb_vos_mv": model["bb_vos_mv"],
        "bb_ripple_mv": model["bb_ripple_mv"],
        "lpf_pole_khz": parameters["lpf_pole"] / 1e3,
        "lpf_f0_khz": parameters["lpf_f0"] / 1e3,
        "lpf_q": parameters["lpf_q"],
        "lpf_gain_vv": parameters["lpf_gain"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
