# ------------------------------------------------------------------------------------------------
# test_current_table.py  Known answers for the supply current table
# ------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "doc", "current_table.py")
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import current_table  # noqa: E402

CASES = os.path.join(HERE, "cases", "run_folders")
STAMP = "commit = 82e805f\ntree = clean\ndate = 2026-12-23 12:40 UTC\ncommand = make currents\n"
LOGS = {
    "start": ("run.log", "t_bias_us = 3.5e-01\ni_bias_ua = 1.1186e+01\n"),
    "op": ("run.log", "op1.vcm_mv = 8.1e+02\nop1.i_s1_ua = 4.2200e+01\nop1.i_s2_ua = 9.6000e+00\n"
                      "op1.i_s3_ua = 4.0400e+01\nop1.i_cm_ua = 1.0000e+01\nop1.i_rep_ua = 4.6000e+00\n"
                      "op1.i_core_ua = 1.0680e+02\nop1.i_dac_ua = 7.1820e+00\nop1.i_lpf_ua = 8.9000e+00\n"),
    "chan": ("post.log", "zq_mohm = 1.99925\nidd_ua = 135.231\ncode = 31\n"),
}
SOURCES = {"start": "op/tt_vdd_1.08", "op": "op/tt_vdd_1.08", "chan": "chan/tt"}
CONFIG = 'include = "{limits}"\n[[spec]]\nname = "headroom"\nfigure = "op.headroom_mv"\nmin = 50\n'
LIMITS = '[[spec]]\nname = "supply_current"\nfigure = "chan.idd_ua"\nmax = 160\ncorners = ["tt"]\n'


def put(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.runs = os.path.join(self.folder, "currents")
        for bench, source in SOURCES.items():
            target = current_table.run_folder(self.runs, bench)
            shutil.copytree(os.path.join(CASES, source), target)
            for name in ("run.sp", "cells.spice"):
                with open(os.path.join(target, name)) as stream:
                    lines = stream.read().splitlines(keepends=True)
                first = "* run at tt, 1.2 V, 27 C\n" if name == "run.sp" else f"* The cells of bench {bench}\n"
                put(os.path.join(target, name), first + "".join(lines[1:]))
            log, text = LOGS[bench]
            put(os.path.join(target, log), text)
        put(os.path.join(self.runs, "stamp.txt"), STAMP)
        self.limits = os.path.join(self.folder, "gurmic.limits.toml")
        put(self.limits, LIMITS)
        self.config = os.path.join(self.folder, "gurmic.toml")
        put(self.config, CONFIG.format(limits=self.limits))
        self.readme = os.path.join(self.folder, "README.md")
        put(self.readme, f"## Current table\n\n{current_table.BEGIN}\nold\n{current_table.END}\n\nAt fast.\n")

    def run_script(self):
        return subprocess.run([sys.executable, SCRIPT, self.config, self.runs, self.readme],
                              capture_output=True, text=True)

    def text(self):
        with open(self.readme) as stream:
            return stream.read()

    def test_known_answer(self):
        done = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        text = self.text()
        self.assertIn("| bias (beta multiplier, start-up, 7 outputs) | 11.2 uA | start | schematic |", text)
        self.assertIn("| TIA core: S1 42.2, S2 9.6, S3 40.4, CMFB 10.0, V_CM generator 4.6 | 106.8 uA | op "
                      "| schematic |", text)
        self.assertIn("| trim DAC (63 units of 0.114 uA) | 7.2 uA | op | schematic |", text)
        self.assertIn("| latch, logic, always-on cells, demodulator (chan less the above) | 1.2 uA |", text)
        self.assertIn("| baseband filter (OTA, CMFB; its 1 uA reference is in the bias) | 8.9 uA | op |", text)
        self.assertIn("| whole channel, chan.idd_ua | 135.2 uA (limit 160) | chan | extracted |", text)
        self.assertIn("from `make currents` at commit 82e805f (clean tree) on 2026-12-23", text)
        self.assertTrue(text.endswith(f"{current_table.END}\n\nAt fast.\n"))
        self.assertNotIn("old", text)

    def assert_fails(self, words):
        done = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn(words, done.stderr)
        self.assertIn("\nold\n", self.text())

    def test_wrong_corner_fails(self):
        path = os.path.join(current_table.run_folder(self.runs, "op"), "run.sp")
        with open(path) as stream:
            text = stream.read()
        put(path, text.replace("1.2 V", "1.08 V"))
        self.assert_fails("not tt, 1.2 V, 27 C")

    def test_missing_figure_fails(self):
        put(os.path.join(current_table.run_folder(self.runs, "chan"), "post.log"), "zq_mohm = 1.99925\n")
        self.assert_fails("no idd_ua printed")

    def test_garbled_figure_fails(self):
        put(os.path.join(current_table.run_folder(self.runs, "start"), "run.log"), "i_bias_ua = nan\n")
        self.assert_fails("i_bias_ua")
        put(os.path.join(current_table.run_folder(self.runs, "start"), "run.log"), "i_bias_ua = 1.1x\n")
        self.assert_fails("is no number")

    def test_branches_must_add_up(self):
        log, text = LOGS["op"]
        put(os.path.join(current_table.run_folder(self.runs, "op"), log), text.replace("4.2200e+01", "2.1100e+01"))
        self.assert_fails("add up")

    def test_missing_run_fails(self):
        shutil.rmtree(current_table.run_folder(self.runs, "start"))
        self.assert_fails("run.sp")

    def test_garbled_deck_fails(self):
        put(os.path.join(current_table.run_folder(self.runs, "chan"), "cells.spice"), "* The cells of bench chan\n")
        self.assert_fails("instantiates no cell")

    def test_missing_stamp_fails(self):
        os.remove(os.path.join(self.runs, "stamp.txt"))
        self.assert_fails("stamp.txt")

    def test_missing_markers_fail(self):
        put(self.readme, "no markers\nold\n")
        self.assert_fails("markers missing")


if __name__ == "__main__":
    unittest.main()
