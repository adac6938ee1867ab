# ==================================================================================================
# test_chan_post.py  Known answers for the chan figures
# ==================================================================================================
import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import chan_post  # noqa: E402

# ---- made-up channel -----------------------------------------------------------------------------

VDD, DELTA, TAU = 1.2, 10e-15, 0.15e-6
PERIOD, T_EN, T_RELEASE = 5e-6, 0.5e-6, 16e-6
LAG = 5e-9
LSB = 0.5e-3


def search(vos_codes):
    """An ideal six-step search: (time of each lclk rise, code tried then), and the final code."""
    code, trials = 0, []
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        trials.append((2.5e-6 + 1.5e-6 * (5 - bit), trial))
        if 11 * (vos_codes - (trial - 32)) > 0:  # output still positive: keep
            code = trial
    return trials, code


def excp_high(t, stop):
    return t >= T_RELEASE and t >= 1e-6 and ((t - 1e-6) % PERIOD) < PERIOD / 2


def waveform(z=2e6, offset=1e-3, grow=None, idd=120e-6, clock_stop=20.1e-6, stop=46e-6, step=1e-9, vos_codes=5.3,
             overshoot=0.0, skew=(0.0, 0.0), kicks=(), tau=TAU):
    """A channel's output: each released carrier edge gives a pulse of area +-2*delta*VDD*z.
    Each pulse starts LAG after its carrier edge, as the drivers delay it, and decays with tau.
    Before release a search runs on an input offset of vos_codes trim steps (0.5 mV a step).
    excn crosses skew[0] later than excp rises and skew[1] later than it falls; kicks are
    (time, volts) steps of 10 ns in the input common mode."""
    table = {name: [] for name in chan_post.COLUMNS}
    trials, final = search(vos_codes)
    edges = []
    k = 0
    while 1e-6 + k * PERIOD / 2 < stop:
        t_edge = 1e-6 + k * PERIOD / 2
        if t_edge >= T_RELEASE:
            edges.append((t_edge, 1 if k % 2 == 0 else -1))
        k += 1
    n = int(stop / step)
    for i in range(n + 1):
        t = i * step
        car_high = t >= 1e-6 and ((t - 1e-6) % PERIOD) < PERIOD / 2
        lclk = any(te <= t < te + 0.5e-6 for te, _ in trials)
        code = final
        for te, trial in trials:
            if t >= te - 1.0e-6:
                code = trial if t < te + 0.5e-6 else code
        if t < trials[0][0] - 1.0e-6:
            code = 32
        if t < 11.5e-6:
            tried = [trial for te, trial in trials if te - 1.0e-6 <= t] or [32]
            code = tried[-1]
        vd = offset if t >= 12e-6 else 11 * LSB * (vos_codes - (code - 32))
        for t_edge, sign in edges:
            if t >= t_edge + LAG:
                gain = 1.0 if grow is None else grow(t_edge, sign)
                vd += sign * gain * 2 * DELTA * VDD * z / tau * math.exp(-(t - t_edge - LAG) / tau)
        vcm = 0.6
        kick = sum(volts for when, volts in kicks if when <= t < when + 10e-9)
        nearest = min(edges, key=lambda edge: abs(edge[0] - t)) if edges else (0.0, 1)
        shift = skew[0] if nearest[1] > 0 else skew[1]
        high_n = not excp_high(t - shift, stop)
        row = {
            "time": t, "v(outp)": vcm + vd / 2, "v(outn)": vcm - vd / 2, "v(inp)": vcm + 0.002 + kick,
            "v(inn)": vcm + kick, "v(excn)": VDD if high_n else 0.0,
            "v(car)": VDD if car_high else 0.0, "v(excp)": VDD if excp_high(t, stop) else 0.0,
            "v(en)": VDD if t >= T_EN else 0.0,
            "v(clk)": VDD if (t < clock_stop and (t % 0.5e-6) >= 0.25e-6) else 0.0,
            "v(xafe.cal)": VDD if 1.5e-6 <= t < 15.5e-6 else 0.0, "vcm": vcm, "i(vdd)": -idd,
        }
        row["v(xafe.lclk)"] = VDD if lclk else 0.0
        if overshoot and any(0 <= t - te < 20e-9 for te, sign in edges):
            row["v(excp)"] += overshoot
        for bit in range(6):
            row[f"v(xafe.d{bit})"] = VDD if code >> bit & 1 else 0.0
        for name in chan_post.COLUMNS:
            table[name].append(row[name])
    return table


# ---- known answers -------------------------------------------------------------------------------

class KnownAnswers(unittest.TestCase):
    def test_transimpedance_offset_current_code(self):
        out = chan_post.figures(waveform(z=2e6, offset=3e-3), DELTA, VDD)
        self.assertAlmostEqual(out["zq_mohm"], 2.0, delta=0.02)
        self.assertAlmostEqual(out["vos_cal_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(out["idd_ua"], 120.0, delta=0.1)
        self.assertEqual(out["code"], 37)
        self.assertAlmostEqual(out["search_err_codes"], 37 - 37.3, delta=0.01)
        self.assertAlmostEqual(out["vcm_err_mv"], 1.0, delta=0.01)

    def test_swing_ignores_edge_ringing(self):
        out = chan_post.figures(waveform(overshoot=0.15), DELTA, VDD)
        self.assertAlmostEqual(out["exc_swing_v"], VDD, delta=0.005)
        self.assertAlmostEqual(out["zq_mohm"], 2.0, delta=0.02)

    def test_factor_two_and_sign(self):
        half = chan_post.figures(waveform(z=1e6), DELTA, VDD)["zq_mohm"]
        self.assertAlmostEqual(half, 1.0, delta=0.01)
        negative = chan_post.figures(waveform(z=2e6), -DELTA, VDD)["zq_mohm"]
        self.assertAlmostEqual(negative, -2.0, delta=0.02)
        self.assertAlmostEqual(chan_post.figures(waveform(offset=-4e-3), DELTA, VDD)["vos_cal_mv"], -4.0, delta=0.05)

    def test_settling_edge(self):
        # Pulses reach their final size only from the edge at 26 us, and 0.5% too large there is
        # within 1%. That pulse, 1.005*exp(-t/tau), is within 1% of its area tau*ln(100.5) after it
        # starts (5 ns after the edge), so t_settle = 26 + 0.005 + 0.692 - 0.5 us.
        grown = chan_post.figures(waveform(grow=lambda t, sign: 0.9 if t < 25.5e-6 else (1.005 if t < 30.5e-6 else 1.0)),
                                  DELTA, VDD)
        self.assertAlmostEqual(grown["t_settle_us"], 25.505 + TAU * math.log(100.5) * 1e6, delta=0.005)
        at_once = chan_post.figures(waveform(), DELTA, VDD)
        self.assertAlmostEqual(at_once["t_settle_us"], 15.505 + TAU * math.log(100) * 1e6, delta=0.005)

    def test_settling_judges_each_edge(self):
        # Falling-edge pulses 2% short until 33 us: the rising edge at 31 us is the first from which
        # every pulse is within 1% of its own direction's last one. The same error on the rising
        # edges until 30 us makes the falling edge at 28.5 us the first.
        falls = chan_post.figures(waveform(grow=lambda t, sign: 0.98 if sign < 0 and t < 33e-6 else 1.0), DELTA, VDD)
        rises = chan_post.figures(waveform(grow=lambda t, sign: 0.98 if sign > 0 and t < 30e-6 else 1.0), DELTA, VDD)
        settle = TAU * math.log(100) * 1e6
        self.assertAlmostEqual(falls["t_settle_us"], 30.505 + settle, delta=0.005)
        self.assertAlmostEqual(rises["t_settle_us"], 28.005 + settle, delta=0.005)

    def test_settling_slow_pulse(self):
        # A pulse twice as slow needs twice as long to deliver 99% of its area. Its tail beyond the
        # half period (2.4e-4 of it) is not in the area that the 1% is taken of.
        slow = chan_post.figures(waveform(tau=2 * TAU), DELTA, VDD)
        cut = math.exp(-(PERIOD / 2 - LAG) / (2 * TAU))
        settle = 2 * TAU * math.log(1 / (0.01 * (1 - cut) + cut)) * 1e6
        self.assertAlmostEqual(slow["t_settle_us"], 15.505 + settle, delta=0.002)

    def test_driver_skew_worst_either_order(self):
        late_fall = chan_post.figures(waveform(skew=(2e-9, -3e-9)), DELTA, VDD)
        self.assertAlmostEqual(late_fall["drv_skew_ns"], 3.0, delta=0.05)
        late_rise = chan_post.figures(waveform(skew=(-3e-9, 2e-9)), DELTA, VDD)
        self.assertAlmostEqual(late_rise["drv_skew_ns"], 3.0, delta=0.05)
        early = chan_post.figures(waveform(skew=(4e-9, 1e-9)), DELTA, VDD)
        self.assertAlmostEqual(early["drv_skew_ns"], -4.0, delta=0.05)
        matched = chan_post.figures(waveform(), DELTA, VDD)
        self.assertAlmostEqual(matched["drv_skew_ns"], 0.0, delta=0.01)

    def test_common_mode_excursion_worst_either_sign(self):
        # The static input common mode is 1 mV above V_CM; kicks before release do not count.
        down = chan_post.figures(waveform(kicks=((5e-6, -0.3), (17e-6, 0.05), (22e-6, -0.08))), DELTA, VDD)
        self.assertAlmostEqual(down["cm_exc_mv"], -79.0, delta=0.01)
        up = chan_post.figures(waveform(kicks=((5e-6, -0.3), (17e-6, 0.08), (22e-6, -0.05))), DELTA, VDD)
        self.assertAlmostEqual(up["cm_exc_mv"], 81.0, delta=0.01)

    def test_search_error_both_signs(self):
        low = chan_post.figures(waveform(vos_codes=-9.8), DELTA, VDD)
        self.assertEqual(low["code"], 22)
        self.assertAlmostEqual(low["search_err_codes"], 22 - 22.2, delta=0.01)

    def test_never_released_has_no_settling(self):
        out = chan_post.figures(waveform(z=0.0), DELTA, VDD)
        self.assertTrue(math.isnan(out["t_settle_us"]))


# ---- bad input -----------------------------------------------------------------------------------

class BadInput(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_missing_column(self):
        path = self.write("time v(outp)\n0 1\n1e-9 1\n")
        with self.assertRaises(chan_post.Garbled):
            chan_post.read_table(path)

    def test_repeated_time_point(self):
        header = " ".join(chan_post.COLUMNS)
        rows = [" ".join([str(i * 1e-9 if i != 5 else 4e-9)] + ["0"] * (len(chan_post.COLUMNS) - 1)) for i in range(12)]
        table = chan_post.read_table(self.write(header + "\n" + "\n".join(rows) + "\n"))
        self.assertEqual(len(table["time"]), 11)

    def test_time_going_back(self):
        header = " ".join(chan_post.COLUMNS)
        rows = [" ".join([str(i * 1e-9 if i != 5 else 1e-9)] + ["0"] * (len(chan_post.COLUMNS) - 1)) for i in range(12)]
        with self.assertRaises(chan_post.Garbled):
            chan_post.read_table(self.write(header + "\n" + "\n".join(rows) + "\n"))

    def test_garbled_number(self):
        header = " ".join(chan_post.COLUMNS)
        row = " ".join(["0"] * len(chan_post.COLUMNS))
        path = self.write(header + "\n" + row + "\n" + row.replace("0", "x", 1) + "\n")
        with self.assertRaises(chan_post.Garbled):
            chan_post.read_table(path)

    def test_clock_still_running(self):
        with self.assertRaises(chan_post.Garbled):
            chan_post.figures(waveform(clock_stop=1.0), DELTA, VDD)

    def test_short_run(self):
        with self.assertRaises(chan_post.Garbled):
            chan_post.figures(waveform(stop=12e-6), DELTA, VDD)

    def test_script_fails_without_files(self):
        folder = tempfile.mkdtemp()
        done = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "benches", "chan_post.py")],
                              env=dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2"), capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error", done.stderr)


if __name__ == "__main__":
    unittest.main()
