# ================================================================================================
# test_model_bench.py  Known answers for the model bench's parsing and fitting
# ================================================================================================
import cmath
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_bench  # noqa: E402

LPF_CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "lpf_figures")


def gain_points(a0, poles, sign=1.0):
    frequencies = [1e3 * 10 ** (k / 50) for k in range(301)]
    return [(f, sign * model_bench.three_poles(f, a0, poles)) for f in frequencies]


def write_gain(folder, points, header="frequency a_re a_im"):
    path = os.path.join(folder, "gain.txt")
    with open(path, "w") as stream:
        stream.write(f" {header}\n")
        for f, g in points:
            stream.write(f" {f:.10e} {g.real:.10e} {g.imag:.10e}\n")
    return path


class Compose(unittest.TestCase):
    LISTED = {"gurmic_tia", "gurmic_bias"}

    def test_cells_dropped_and_includes_absolute(self):
        deck = "Title line\n.include ../cells/gurmic_tia.sp\n.include bridge.inc\nr1 a 0 1k\n.end"
        text = model_bench.compose(deck, "/h/header.spice", "/h/cells.spice", self.LISTED).split("\n")
        self.assertEqual(text[:3], ["Title line", '.include "/h/header.spice"', '.include "/h/cells.spice"'])
        self.assertNotIn("gurmic_tia.sp", "\n".join(text))
        self.assertIn(f'.include "{os.path.join(model_bench.BENCHES, "bridge.inc")}"', text)
        self.assertIn("r1 a 0 1k", text)

    def test_unlisted_cell_kept_by_absolute_path(self):
        deck = "Title line\n.include ../cells/gurmic_bias.sp\n.include ../cells/gurmic_afe_wires.sp\n.end"
        text = model_bench.compose(deck, "h", "n", self.LISTED).split("\n")
        wires = os.path.join(model_bench.ROOT, "cells", "gurmic_afe_wires.sp")
        self.assertIn(f'.include "{wires}"', text)
        self.assertNotIn("gurmic_bias.sp", "\n".join(text))

    def test_deck_without_title_fails(self):
        with self.assertRaises(model_bench.Failed):
            model_bench.compose(".include bridge.inc\n.end", "h", "n", self.LISTED)

    def test_listed_cells_read_from_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cells.spice")
            with open(path, "w") as stream:
                stream.write(".subckt gurmic_tia a b\nr1 a b 1k\n.ends\n.SUBCKT gurmic_dac c\n.ends\n")
            self.assertEqual(model_bench.listed_cells(path), {"gurmic_tia", "gurmic_dac"})
            with open(path, "w") as stream:
                stream.write("r1 a b 1k\n")
            with self.assertRaises(model_bench.Failed):
                model_bench.listed_cells(path)
            with self.assertRaises(OSError):
                model_bench.listed_cells(os.path.join(folder, "missing.spice"))


class Printed(unittest.TestCase):
    LOG = "Circuit: x\nrf_ohm = 1.0022e+06\ncal_gain = -1.0115609711e+01\nnote = 3\n"

    def test_values(self):
        values = model_bench.printed(self.LOG, ["rf_ohm", "cal_gain"])
        self.assertAlmostEqual(values["rf_ohm"], 1.0022e6)
        self.assertAlmostEqual(values["cal_gain"], -10.115609711)

    def test_missing_twice_or_garbled_fails(self):
        for text in ("rf = 1\n", "rf_ohm = 1\nrf_ohm = 2\n", "rf_ohm = nan\n", "rf_ohm = 1.0e+0x\n"):
            with self.assertRaises(model_bench.Failed):
                model_bench.printed(text, ["rf_ohm"])


class Gain(unittest.TestCase):
    def test_read_back(self):
        points = gain_points(400, [90e3, 30e6, 150e6])
        with tempfile.TemporaryDirectory() as folder:
            read = model_bench.read_gain(write_gain(folder, points))
        self.assertEqual(len(read), len(points))
        self.assertAlmostEqual(abs(read[100][1] - points[100][1]), 0, places=6)

    def test_bad_files_fail(self):
        points = gain_points(400, [90e3, 30e6, 150e6])
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_bench.Failed):
                model_bench.read_gain(write_gain(folder, points, "frequency a_im a_re"))
            path = write_gain(folder, points)
            with open(path, "a") as stream:
                stream.write(" 2e9 1.0\n")
            with self.assertRaises(model_bench.Failed):
                model_bench.read_gain(path)
            with open(path, "w") as stream:
                stream.write("")
            with self.assertRaises(model_bench.Failed):
                model_bench.read_gain(path)

    def test_fit_recovers_poles(self):
        a0, poles, rms = model_bench.fit_gain(gain_points(400, [90e3, 30e6, 150e6]), floor=0.25)
        self.assertAlmostEqual(a0 / 400, 1, delta=0.005)
        for found, given in zip(poles, [90e3, 30e6, 150e6]):
            self.assertAlmostEqual(found / given, 1, delta=0.01)
        self.assertLess(rms, 1e-4)

    def test_a_pole_past_the_band_is_held_at_the_ceiling(self):
        # two real poles only: the third has nothing to fit and is held at 100 times the band's top
        points = gain_points(400, [90e3, 30e6])
        kept = [f for f, g in points if abs(g) >= model_bench.FIT_FLOOR]
        a0, poles, rms = model_bench.fit_gain(points)
        self.assertLessEqual(poles[2], model_bench.POLE_CEILING * kept[-1] * (1 + 1e-12))
        self.assertAlmostEqual(poles[0] / 90e3, 1, delta=0.01)
        self.assertLess(rms, model_bench.FIT_LIMIT_RMS)

    def test_floor_keeps_the_band_before_a_far_pole(self):
        points = [(f, g / complex(1, f / 60e6)) for f, g in gain_points(400, [90e3, 20e6, 40e6])]
        a0, poles, rms = model_bench.fit_gain(points)
        self.assertLess(rms, 0.02)
        self.assertAlmostEqual(a0 / 400, 1, delta=0.005)
        self.assertAlmostEqual(poles[0] / 90e3, 1, delta=0.01)
        self.assertGreater(model_bench.fit_gain(points, floor=0.25)[2], 2 * rms)

    def test_inverted_gain_fails(self):
        with self.assertRaises(model_bench.Failed):
            model_bench.fit_gain(gain_points(400, [90e3, 30e6, 150e6], sign=-1.0))

    def test_unwrapped_phase_runs_past_minus_180(self):
        phases = model_bench.unwrapped_phase([cmath.rect(1, math.radians(-10 * k)) for k in range(40)])
        self.assertAlmostEqual(math.degrees(phases[-1]), -390, places=6)


class Parameters(unittest.TestCase):
    FIT = (1e9, [1e3, 1e9, 1e9], 0.0)
    NETWORK = {"rf_ohm": 1.0e6, "cf_farad": 0.12e-12, "cin_farad": 3.3e-12}
    TRIM = {"lsb_run_v": 0.4e-3, "cal_gain": 11.0, "i_cal": 1e-4, "i_run": 1.1e-4, "i_pd": 1e-9}
    LPF = {"lpf_pole": 40e3, "lpf_f0": 41e3, "lpf_q": 0.9, "lpf_gain": -4.0}

    def test_calibration_resistor_and_step(self):
        found = model_bench.model_parameters(self.FIT, self.NETWORK, self.TRIM, 0.5, 1.2, self.LPF)
        self.assertAlmostEqual(found["r_p"] / 100e3, 1, delta=1e-6)
        self.assertAlmostEqual(found["lsb"] / 0.4e-3, 1, delta=1e-6)
        self.assertAlmostEqual(found["t_bias"], 0.5e-6)
        self.assertEqual({name: found[name] for name in self.LPF}, self.LPF)

    def test_finite_gain_correction(self):
        fit = (100.0, [1e3, 1e9, 1e9], 0.0)
        trim = dict(self.TRIM, cal_gain=101.0 / (1 + 100.0 / 11))
        found = model_bench.model_parameters(fit, self.NETWORK, trim, 0.5, 1.2, self.LPF)
        self.assertAlmostEqual(found["r_p"] / 100e3, 1, delta=1e-6)
        self.assertAlmostEqual(found["lsb"] / 0.404e-3, 1, delta=1e-6)

    def test_impossible_calibration_gain_fails(self):
        with self.assertRaises(model_bench.Failed):
            model_bench.model_parameters(self.FIT, self.NETWORK, dict(self.TRIM, cal_gain=0.5), 0.5, 1.2, self.LPF)


class Currents(unittest.TestCase):
    LOG = "Doing analysis\ni_pd = 2.5e-08\ni_cal = 1.19e-04\ni_run = 1.25e-04\n"

    def test_known_answer(self):
        found = model_bench.idle_currents(self.LOG)
        self.assertEqual(found, {"i_pd": 2.5e-8, "i_cal": 1.19e-4, "i_run": 1.25e-4})

    def test_sign_missing_or_swapped_state_fails(self):
        for text in (self.LOG.replace("i_run = 1.25e-04", "i_run = -1.25e-04"),
                     self.LOG.replace("i_pd = 2.5e-08\n", ""),
                     self.LOG.replace("i_pd = 2.5e-08", "i_pd = 1.3e-04"),
                     self.LOG.replace("i_cal = 1.19e-04", "i_cal = 1.0e-09")):
            with self.subTest(text=text), self.assertRaises(model_bench.Failed):
                model_bench.idle_currents(text)


class Filter(unittest.TestCase):
    """The filter's parameters from the lpf deck's log, on the hand-written case of three corners."""

    def log(self, corner):
        with open(os.path.join(LPF_CASES, f"{corner}.log")) as stream:
            return stream.read()

    def test_known_answers(self):
        expected = {"tt": (40e3, 40e3, 1.0, 4.0), "slow": (31e3, 31.5e3, 0.98, 3.97), "fast": (47e3, 47.5e3, 1.02, 4.03)}
        for corner, values in expected.items():
            with self.subTest(corner=corner):
                found = model_bench.filter_parameters(self.log(corner))
                self.assertEqual(list(found), ["lpf_pole", "lpf_f0", "lpf_q", "lpf_gain"])
                for name, value in zip(found, values):
                    self.assertAlmostEqual(found[name], value, delta=1e-9 * value)

    def test_inverting_gain_keeps_its_sign(self):
        found = model_bench.filter_parameters(self.log("tt").replace("gain_vv = 4.0", "gain_vv = -4.0"))
        self.assertEqual(found["lpf_gain"], -4.0)

    def test_missing_garbled_or_impossible_fails(self):
        text = self.log("tt")
        for bad in (text.replace("q = 1.0\n", ""), text.replace("q = 1.0", "q = -1.0"),
                    text.replace("pole_khz = 40.0", "pole_khz = nan"), text.replace("f0_khz = 40.0", "f0_khz = 0"),
                    text.replace("gain_vv = 4.0", "gain_vv = 0"), text + "f0_khz = 41.0\n",
                    text.replace("f0_khz = 40.0", "f0_khz = 40.0k")):
            with self.subTest(bad=bad), self.assertRaises(model_bench.Failed):
                model_bench.filter_parameters(bad)

    def test_bench_without_the_lpf_deck_fails_plainly(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                           "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice"), "SIGNOFF_VDD": "1.2"}
            with mock.patch.dict(os.environ, environment), mock.patch.object(model_bench, "BENCHES", folder), \
                    contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()) as err:
                code = model_bench.main()
            self.assertEqual(code, 1)
            self.assertIn("lpf.sp is missing", err.getvalue())
            self.assertEqual(out.getvalue(), "")
            self.assertEqual(os.listdir(folder), [])


class Error(unittest.TestCase):
    def test_sign_and_size(self):
        self.assertAlmostEqual(model_bench.error_pct(2.04, 2.0), 2.0)
        self.assertAlmostEqual(model_bench.error_pct(2.0, 2.04), -1.9607843, places=6)
        with self.assertRaises(model_bench.Failed):
            model_bench.error_pct(2.0, 0.0)


if __name__ == "__main__":
    unittest.main()
