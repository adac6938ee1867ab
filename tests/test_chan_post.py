"""Known answers for benches/chan_post.py on made-up waveforms."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import chan_post  # noqa: E402

VDD, DELTA, TAU = 1.2, 10e-15, 0.15e-6
PERIOD, T_EN, T_RELEASE = 5e-6, 0.5e-6, 16e-6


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


def waveform(z=2e6, offset=1e-3, grow=None, idd=120e-6, clock_stop=20.1e-6, stop=46e-6, step=1e-9, vos_codes=5.3,
             overshoot=0.0):
    """A channel's output: each released carrier edge gives a pulse of area +-2*delta*VDD*z.
    Before release a search runs on an input offset of vos_codes trim steps (0.5 mV a step)."""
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
            if t >= t_edge:
                gain = 1.0 if grow is None else grow(t_edge)
                vd += sign * gain * 2 * DELTA * VDD * z / TAU * math.exp(-(t - t_edge) / TAU)
        vcm = 0.6
        row = {
            "time": t, "v(outp)": vcm + vd / 2, "v(outn)": vcm - vd / 2, "v(inp)": vcm + 0.002, "v(inn)": vcm,
            "v(car)": VDD if car_high else 0.0, "v(excp)": VDD if (car_high and t >= T_RELEASE) else 0.0,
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
        # Pulses reach their final size only from the edge at 26 us: the first settled period is the
        # one from 26 to 31 us, so t_settle is 31 - 0.5 = 30.5 us; a 0.5% error later is within 1%.
        grown = chan_post.figures(waveform(grow=lambda t: 0.9 if t < 26e-6 else (1.005 if t < 31e-6 else 1.0)), DELTA, VDD)
        self.assertAlmostEqual(grown["t_settle_us"], 30.5, delta=0.05)
        at_once = chan_post.figures(waveform(), DELTA, VDD)
        self.assertAlmostEqual(at_once["t_settle_us"], 20.5, delta=0.05)

    def test_search_error_both_signs(self):
        low = chan_post.figures(waveform(vos_codes=-9.8), DELTA, VDD)
        self.assertEqual(low["code"], 22)
        self.assertAlmostEqual(low["search_err_codes"], 22 - 22.2, delta=0.01)

    def test_never_released_has_no_settling(self):
        out = chan_post.figures(waveform(z=0.0), DELTA, VDD)
        self.assertTrue(math.isnan(out["t_settle_us"]))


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
