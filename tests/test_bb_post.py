# ==================================================================================================
# test_bb_post.py  Known answers for the bb figures
# ==================================================================================================
import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bb_post  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "bb_post.py")

# ---- made-up channel -----------------------------------------------------------------------------

VDD, VCM = 1.2, 0.72
DELTA1, DELTA2 = -10e-15, 10e-15
T_EN, T_RUN, T_CLOCK_STOP, T_STEP, T_STOP = 0.5e-6, 16.26e-6, 20.1e-6, 98e-6, 180e-6
STEP = 20e-9


def waveform(low=-77e-3, high=77e-3, tau=8e-6, ripple=0.0, held=0.2e-3, search=50e-3,
             clock_stop=T_CLOCK_STOP, bump=None, run=True):
    """bbp - bbn settles with tau from 0 at run to low, and from there to high at the step, with a
    sawtooth of ripple volts peak to peak at 400 kHz from run on. Before run it stays at held while
    outp - outn swings by search. bump is (start, stop, volts) added to bbp - bbn."""
    table = {name: [] for name in bb_post.COLUMNS}
    at_step = low + (0 - low) * math.exp(-(T_STEP - T_RUN) / tau)
    for i in range(int(round(T_STOP / STEP)) + 1):
        t = i * STEP
        running = run and t >= T_RUN
        if not running:
            vd, tia = held, search * math.sin(2 * math.pi * t / 3e-6)
        elif t < T_STEP:
            vd, tia = low * (1 - math.exp(-(t - T_RUN) / tau)), 0.0
        else:
            vd, tia = high + (at_step - high) * math.exp(-(t - T_STEP) / tau), 0.0
        if running:
            phase = ((t - T_RUN) % 2.5e-6) / 2.5e-6
            vd += ripple * (phase - 0.5)
        if bump and bump[0] <= t < bump[1]:
            vd += bump[2]
        car = VDD if t >= 1e-6 and ((t - 1e-6) % 5e-6) < 2.5e-6 else 0.0
        clk = VDD if t < clock_stop and ((t - 0.25e-6) % 0.5e-6) < 0.25e-6 and t >= 0.25e-6 else 0.0
        row = {
            "time": t, "v(bbp)": VCM + vd / 2, "v(bbn)": VCM - vd / 2,
            "v(outp)": VCM + tia / 2, "v(outn)": VCM - tia / 2, "v(car)": car,
            "v(en)": VDD if t >= T_EN else 0.0, "v(clk)": clk,
            "v(xafe.run)": VDD if running else 0.0,
        }
        for name in bb_post.COLUMNS:
            table[name].append(row[name])
    return table


def figures(table):
    return bb_post.figures(table, DELTA1, DELTA2, T_STEP, VDD)


def write(folder, table, columns=None, log="delta1_ff = -10\ndelta2_ff = 10\ntstep_us = 98\n"):
    columns = columns or bb_post.COLUMNS
    with open(os.path.join(folder, "bb.txt"), "w") as stream:
        stream.write(" ".join(columns) + "\n")
        for i in range(len(table["time"])):
            stream.write(" ".join(f"{table[name][i]:.9e}" for name in columns) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(log)


# ---- known answers -------------------------------------------------------------------------------

class KnownAnswers(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.plain = figures(waveform(low=-74e-3, high=80e-3))

    def test_sensitivity(self):
        # 154 mV over 20 fF
        self.assertAlmostEqual(self.plain["sens_mv_ff"], 7.7, delta=0.01)

    def test_offset(self):
        self.assertAlmostEqual(self.plain["vos_mv"], 3.0, delta=0.02)

    def test_settling(self):
        # exponential: 1% of the step after tau * ln(100), less 0.09 us because the final value is
        # the last window's mean, which the tail still holds 0.02 mV low
        self.assertAlmostEqual(self.plain["t_settle_us"], 8 * math.log(100), delta=0.15)

    def test_sign(self):
        table = waveform(low=-74e-3, high=80e-3)
        table["v(bbp)"], table["v(bbn)"] = table["v(bbn)"], table["v(bbp)"]
        result = figures(table)
        self.assertAlmostEqual(result["sens_mv_ff"], -7.7, delta=0.01)
        self.assertAlmostEqual(result["vos_mv"], -3.0, delta=0.02)

    def test_ripple(self):
        # 0.5 mV peak to peak of a 154 mV full scale; the level averages out over whole periods
        result = figures(waveform(tau=4e-6, ripple=0.5e-3))
        self.assertAlmostEqual(result["ripple_pct"], 0.5 / 154 * 100, delta=0.005)
        self.assertAlmostEqual(result["sens_mv_ff"], 7.7, delta=0.01)

    def test_last_entry(self):
        # a 3 mV excursion from 40 to 45 us after the step, well after the first entry at 36.8 us
        bump = (T_STEP + 40e-6, T_STEP + 45e-6, 3e-3)
        result = figures(waveform(bump=bump))
        self.assertAlmostEqual(result["t_settle_us"], 45.0, delta=0.05)

    def test_slow_settling_is_unmet(self):
        # tau of 25 us is still outside the band when the last window opens
        self.assertTrue(math.isnan(figures(waveform(tau=25e-6))["t_settle_us"]))

    def test_held_filter(self):
        self.assertAlmostEqual(self.plain["hold_mv"], 0.2, delta=1e-6)
        self.assertAlmostEqual(abs(self.plain["search_mv"]), 50, delta=0.1)
        self.assertAlmostEqual(self.plain["t_run_us"], 16.26, delta=0.03)

    def test_free_filter(self):
        result = figures(waveform(held=-30e-3))
        self.assertAlmostEqual(result["hold_mv"], -30, delta=1e-6)

    def test_largest_in_both_orders(self):
        self.assertEqual(bb_post.largest([0, 1, 2], [1.0, -3.0, 2.0], 0, 2), -3.0)
        self.assertEqual(bb_post.largest([0, 1, 2], [-1.0, 3.0, -2.0], 0, 2), 3.0)


# ---- bad inputs ----------------------------------------------------------------------------------

class BadInputs(unittest.TestCase):
    def test_clock_running(self):
        with self.assertRaises(bb_post.Garbled):
            figures(waveform(clock_stop=T_STOP))

    def test_never_run(self):
        with self.assertRaises(bb_post.Garbled):
            figures(waveform(run=False))

    def test_no_step(self):
        with self.assertRaises(bb_post.Garbled):
            bb_post.figures(waveform(), DELTA1, DELTA1, T_STEP, VDD)

    def test_step_too_late(self):
        with self.assertRaises(bb_post.Garbled):
            bb_post.figures(waveform(), DELTA1, DELTA2, 175e-6, VDD)

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveform(), columns=bb_post.COLUMNS[:-1])
            with self.assertRaises(bb_post.Garbled):
                bb_post.read_table(os.path.join(folder, "bb.txt"))

    def test_garbled_line(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveform())
            with open(os.path.join(folder, "bb.txt"), "a") as stream:
                stream.write("1.8e-4 0.7 0.7 nan 0.7 0 1.2 0 1.2\n")
            with self.assertRaises(bb_post.Garbled):
                bb_post.read_table(os.path.join(folder, "bb.txt"))


# ---- the script on a run folder ------------------------------------------------------------------

class Script(unittest.TestCase):
    def run_script(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
        return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)

    def test_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveform(low=-74e-3, high=80e-3))
            done = self.run_script(folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertRegex(done.stdout, r"(?m)^sens_mv_ff = 7\.(69|70)\d*$")
            self.assertRegex(done.stdout, r"(?m)^vos_mv = (3\.00|2\.99)\d*$")

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_script(folder).returncode, 0)

    def test_log_without_deltas_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveform(), log="tstep_us = 98\n")
            self.assertNotEqual(self.run_script(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
