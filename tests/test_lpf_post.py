# ==================================================================================================
# test_lpf_post.py  Known answers for the filter's section poles
# ==================================================================================================
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lpf_post  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "lpf_post.py")


def response(pole=40e3, f0=40e3, q=1.0, gain=4.0, extra=None):
    """Frequencies and H of a real pole and a pair, with an optional far pole."""
    frequency = np.logspace(2, 7, 251)
    s = 2j * math.pi * frequency
    wp, w0 = 2 * math.pi * pole, 2 * math.pi * f0
    h = gain / ((1 + s / wp) * (1 + s / (w0 * q) + (s / w0) ** 2))
    if extra:
        h = h / (1 + s / (2 * math.pi * extra))
    return frequency, h


def write(folder, frequency, h, header="frequency hr hi"):
    path = os.path.join(folder, "lpf_h.txt")
    with open(path, "w") as stream:
        stream.write(f" {header}\n")
        for f, value in zip(frequency, h):
            stream.write(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n")
    return path


class KnownAnswers(unittest.TestCase):
    def test_butterworth(self):
        pole, f0, q = lpf_post.sections(*response())
        self.assertAlmostEqual(pole / 40e3, 1, places=3)
        self.assertAlmostEqual(f0 / 40e3, 1, places=3)
        self.assertAlmostEqual(q, 1, places=3)

    def test_pole_and_pair_are_told_apart(self):
        pole, f0, q = lpf_post.sections(*response(pole=20e3, f0=45e3, q=0.8))
        self.assertAlmostEqual(pole / 20e3, 1, places=3)
        self.assertAlmostEqual(f0 / 45e3, 1, places=3)
        self.assertAlmostEqual(q / 0.8, 1, places=3)

    def test_far_pole_moves_little(self):
        pole, f0, q = lpf_post.sections(*response(extra=3e6))
        self.assertLess(abs(pole / 40e3 - 1), 0.01)
        self.assertLess(abs(f0 / 40e3 - 1), 0.01)
        self.assertLess(abs(q - 1), 0.01)

    def test_file_through_main(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *response(pole=30e3))
            out = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": folder},
                                 capture_output=True, text=True)
        self.assertEqual(out.returncode, 0, out.stderr)
        figures = dict(line.split(" = ") for line in out.stdout.strip().split("\n"))
        self.assertAlmostEqual(float(figures["pole_khz"]), 30, places=1)
        self.assertAlmostEqual(float(figures["f0_khz"]), 40, places=1)
        self.assertAlmostEqual(float(figures["q"]), 1, places=2)


class Broken(unittest.TestCase):
    def test_second_order_is_refused(self):
        frequency = np.logspace(2, 7, 251)
        s = 2j * math.pi * frequency / (2 * math.pi * 40e3)
        with self.assertRaises(lpf_post.Garbled):
            lpf_post.sections(frequency, 4 / (1 + s + s ** 2))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": folder},
                                 capture_output=True, text=True)
        self.assertNotEqual(out.returncode, 0)
        self.assertEqual(out.stdout, "")

    def test_garbled_files_fail(self):
        frequency, h = response()
        with tempfile.TemporaryDirectory() as folder:
            cases = {
                "columns": write(folder, frequency, h, header="frequency hr"),
            }
            with self.subTest("columns"), self.assertRaises(lpf_post.Garbled):
                lpf_post.read_response(cases["columns"])
            path = write(folder, frequency, h)
            with open(path) as stream:
                text = stream.read()
            for name, bad in {"text": text.replace("e+02", "x+02", 1), "empty": "",
                              "order": " frequency hr hi\n" + "\n".join(reversed(text.split("\n")[1:]))}.items():
                with open(path, "w") as stream:
                    stream.write(bad)
                with self.subTest(name), self.assertRaises(lpf_post.Garbled):
                    lpf_post.read_response(path)


if __name__ == "__main__":
    unittest.main()
