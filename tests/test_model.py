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
