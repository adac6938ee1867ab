# ================================================================================================
# test_model.py  Known answers for the real-number model's equations
# ================================================================================================
import math
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = [os.path.join(ROOT, name) for name in ("rtl/gurmic_ctrl.sv", "model/gurmic_model.sv", "model/gurmic_model_run.sv")]
IDEAL = {"a0": 1e9, "f_p1": 1e15, "f_p2": 1e16, "f_p3": 1e17, "r_f": 1e6, "c_f": 0.12e-12, "c_in": 3.3e-12,
         "r_p": 100e3, "lsb": 0.44e-3, "t_bias": 1e-6}
# the time steps need a realistic amplifier: three poles as the tt corner's fit
TYPICAL = dict(IDEAL, a0=445.0, f_p1=97e3, f_p2=79e6, f_p3=79e6)
FILTER = {"lpf_pole": 40e3, "lpf_f0": 40e3, "lpf_q": 1.0, "lpf_gain": 4.0}
F_CAR = 200e3


def closed_loop(parameters, f):
    """Transimpedance Z(jf) of the model's half-circuit equations."""
    w = 2 * math.pi * f
    gain = parameters["a0"]
    for name in ("f_p1", "f_p2", "f_p3"):
        gain /= complex(1, f / parameters[name])
    return 2 * gain / (1j * w * parameters["c_in"] + (1 + gain) * complex(1 / parameters["r_f"], w * parameters["c_f"]))


def filter_response(parameters, f):
    """H(jf) / G of a real pole and a biquad."""
    s = 1j * f
    f0, q = parameters["lpf_f0"], parameters["lpf_q"]
    return 1 / ((1 + s / parameters["lpf_pole"]) * (1 + s / (f0 * q) + (s / f0) ** 2))


def expected_ripple_mv(parameters):
    """Peak-to-peak ripple at +10 fF: pulses of the TIA's shape at every carrier edge, all of one sign
    after the demodulator, so a train at 2 f_car whose harmonics the filter weights."""
    mean = parameters["lpf_gain"] * 4 * closed_loop(parameters, 0).real * 1.2 * F_CAR * 10e-15
    shape = lambda f: closed_loop(parameters, f) / closed_loop(parameters, 0)
    wave = [sum(2 * mean * (filter_response(parameters, 2 * k * F_CAR) * shape(2 * k * F_CAR)
                            * complex(math.cos(2 * math.pi * k * n / 1000), math.sin(2 * math.pi * k * n / 1000))).real
                for k in range(1, 25)) for n in range(1000)]
    return (max(wave) - min(wave)) * 1e3


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.program = os.path.join(cls.folder.name, "run.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.program, *SOURCES], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, parameters, *arguments):
        path = os.path.join(self.folder.name, "params.txt")
        with open(path, "w") as stream:
            stream.write("".join(f"{name} {value!r}\n" for name, value in parameters.items()))
        return subprocess.run(["vvp", "-n", self.program, f"+model_params={path}", *arguments],
                              capture_output=True, text=True)

    def test_ideal_amplifier(self):
        # Z = 2 R_F / (1 + j w R_F C_F): 1.97764 MOhm at 200 kHz, -3 dB at 1/(2 pi R_F C_F)
        found = figures(self.run_model(IDEAL, "+ac").stdout)
        self.assertAlmostEqual(found["tz_mohm"] / 1.97764, 1, delta=1e-4)
        self.assertAlmostEqual(found["bw_mhz"] / (1 / (2 * math.pi * 0.12e-6) / 1e6), 1, delta=2e-3)

    def test_finite_gain(self):
        parameters = dict(IDEAL, a0=100.0, f_p1=100e3)
        w = 2 * math.pi * 200e3
        gain = 100 / complex(1, 2)
        expected = abs(2 * gain / (1j * w * 3.3e-12 + (1 + gain) * complex(1e-6, w * 0.12e-12))) / 1e6
        found = figures(self.run_model(parameters, "+ac").stdout)
        self.assertAlmostEqual(found["tz_mohm"] / expected, 1, delta=1e-5)

    def test_wake_ups_of_both_signs(self):
        # keep rule: the largest code at which vos_raw - lsb (code - 32) is still positive
        for offset_mv, code, residual_mv in ((1.0, 34, 0.12), (-5.0, 20, 0.28), (20.0, 63, 6.36), (-20.0, 0, -5.92)):
            found = figures(self.run_model(TYPICAL, f"+vos_raw_mv={offset_mv}").stdout)
            self.assertEqual(found["code"], code, offset_mv)
            self.assertAlmostEqual(found["vos_cal_mv"], residual_mv, delta=0.02)
            self.assertLess(found["t_settle_us"], 25.0)

    def test_baseband_sensitivity_and_sign(self):
        # 4 Z V f_car per fF at the demodulator, Z = 2 R_F a0 / (1 + a0), times the filter's gain
        expected = 4.0 * 4 * 2e6 * 445 / 446 * 1.2 * F_CAR * 1e-15 * 1e3
        for gain in (4.0, -4.0, 2.0):
            with self.subTest(gain=gain):
                found = figures(self.run_model({**TYPICAL, **FILTER, "lpf_gain": gain}, "+bb").stdout)
                self.assertAlmostEqual(found["bb_sens_mv_ff"] / (expected * gain / 4), 1, delta=0.005)
                self.assertLess(abs(found["bb_vos_mv"]), 0.005)

    def test_filter_offset_at_the_output(self):
        found = figures(self.run_model({**TYPICAL, **FILTER}, "+bb", "+vos_lpf_mv=-3.0").stdout)
        self.assertAlmostEqual(found["bb_vos_mv"], -3.0, delta=0.005)
        self.assertAlmostEqual(found["bb_sens_mv_ff"], 7.663, delta=0.04)

    def test_ripple_follows_the_filter(self):
        # The ripple at 400 kHz falls as f0^2 times the pole, so a factor of 2 in either moves it 2 to 4
        # times. An offset 5 uV above one trim step leaves almost no residual for the demodulator to chop.
        for changes in ({}, {"lpf_f0": 30e3, "lpf_q": 0.8}, {"lpf_pole": 60e3}):
            parameters = {**TYPICAL, **FILTER, **changes}
            with self.subTest(**changes):
                found = figures(self.run_model(parameters, "+vos_raw_mv=0.445", "+bb").stdout)
                self.assertEqual(found["code"], 33)
                self.assertAlmostEqual(found["bb_ripple_mv"] / expected_ripple_mv(parameters), 1, delta=0.03)

    def test_levels_lie_on_a_line(self):
        out = os.path.join(self.folder.name, "levels.csv")
        done = self.run_model({**TYPICAL, **FILTER}, "+levels=5", "+count=2", "+mean_lpf_mv=1.5", f"+out={out}")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        with open(out) as stream:
            rows = [line.strip().split(",") for line in stream][1:]
        self.assertEqual([float(row[4]) for row in rows], [-10.0, -5.0, 0.0, 5.0, 10.0] * 2)
        for first in (0, 5):
            levels = [float(row[5]) for row in rows[first:first + 5]]
            self.assertAlmostEqual(levels[2], 1.5, delta=0.01)
            steps = [b - a for a, b in zip(levels, levels[1:])]
            self.assertAlmostEqual(steps[0] / 38.31, 1, delta=0.005)
            self.assertLess(max(steps) - min(steps), 0.001)

    def test_levels_need_a_count_of_one_or_five(self):
        out = os.path.join(self.folder.name, "levels.csv")
        for arguments in (("+levels=3", "+count=1"), ("+levels=5",), ("+levels=1", "+count=1")):
            with self.subTest(arguments=arguments):
                done = self.run_model({**TYPICAL, **FILTER}, *arguments)
                self.assertNotEqual(done.returncode, 0)

    def test_bad_filter_parameters_fail(self):
        for name, value in (("lpf_q", 0.0), ("lpf_pole", -40e3), ("lpf_f0", 0.0), ("lpf_gain", 0.0)):
            with self.subTest(name=name):
                done = self.run_model({**TYPICAL, **FILTER, name: value}, "+bb")
                self.assertNotEqual(done.returncode, 0)
                self.assertNotIn("bb_sens_mv_ff", done.stdout)

    def test_bad_parameter_files_fail(self):
        done = self.run_model(dict(IDEAL, r_feedback=1e6), "+ac")
        self.assertIn("unknown parameter r_feedback", done.stdout + done.stderr)
        self.assertNotEqual(done.returncode, 0)
        done = subprocess.run(["vvp", "-n", self.program, "+model_params=/nonexistent/params.txt", "+ac"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("tz_mohm", done.stdout)


if __name__ == "__main__":
    unittest.main()
