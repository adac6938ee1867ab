# ================================================================================================
# test_model_stats.py  Known answers for the model statistics' readers and figures
# ================================================================================================
import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import model_stats  # noqa: E402

CASES = os.path.join(HERE, "cases", "run_folders")

VALUES = """row,where,value,unit,netlist
offset_raw,tt sample 1,1.0,mV,schematic
offset_raw,tt sample 2,-3.0,mV,schematic
offset_raw,tt sample 3,2.0,mV,schematic
offset_raw,slow sample 1,9.0,mV,schematic
trim_dnl,tt sample 1,0.63,LSB,schematic
trim_dnl,tt sample 2,-0.63,LSB,schematic
latch_offset_sigma,"tt, sigma of 40 samples",1.4,mV,schematic
latch_offset_sigma_corners,"slow, sigma of 40 samples",1.6,mV,schematic
trim_lsb,tt,0.44,mV,schematic
lpf_offset,tt sample 1,0.5,mV,schematic
lpf_offset,tt sample 2,-1.5,mV,schematic
lpf_offset,tt sample 3,2.5,mV,schematic
"""
PARAMETERS = "a0 4.45e+02\nlsb 4.38e-04\nlpf_pole 4.0e+04\nlpf_f0 4.0e+04\nlpf_q 1.0\nlpf_gain 4.0\n"


def level_rows(levels_by_wake, ripple=0.3):
    """A levels table: one row a level of each wake-up."""
    lines = [",".join(model_stats.LEVEL_COLUMNS)]
    for wake_number, levels in enumerate(levels_by_wake):
        for delta, output in levels:
            lines.append(f"{wake_number},0.8,34,1.2,{delta},{output},{ripple}")
    return "\n".join(lines) + "\n"


def wake(vos, settle, search=-0.5):
    return {"vos_cal_mv": vos, "t_settle_us": settle, "search_err_codes": search}


class Values(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".csv")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_draws_at_tt(self):
        draw = model_stats.draws(model_stats.read_values(self.write(VALUES)), "tt")
        self.assertAlmostEqual(draw["mean_raw_mv"], 0.0)
        self.assertAlmostEqual(draw["sigma_raw_mv"], math.sqrt(7.0))
        self.assertAlmostEqual(draw["sigma_latch_mv"], 1.4)
        self.assertAlmostEqual(draw["sigma_unit"], 0.63 / math.sqrt(63))
        self.assertAlmostEqual(draw["mean_lpf_mv"], 0.5)
        self.assertAlmostEqual(draw["sigma_lpf_mv"], 2.0)
        self.assertEqual(draw["lpf_samples"], 3)

    def test_without_filter_samples_fails(self):
        text = "".join(line + "\n" for line in VALUES.splitlines() if not line.startswith("lpf_offset"))
        with self.assertRaises(model_stats.Failed):
            model_stats.draws(model_stats.read_values(self.write(text)), "tt")

    def test_corner_rows_are_not_mixed(self):
        values = model_stats.read_values(self.write(VALUES))
        self.assertAlmostEqual(model_stats.sigma_row(values, ("latch_offset_sigma", "latch_offset_sigma_corners"), "slow"), 1.6)
        with self.assertRaises(model_stats.Failed):
            model_stats.draws(values, "slow")   # one raw sample, no DNL
        with self.assertRaises(model_stats.Failed):
            model_stats.draws(values, "fast")

    def test_missing_or_garbled_file_fails(self):
        with self.assertRaises(model_stats.Failed):
            model_stats.read_values("/nonexistent/values.csv")
        with self.assertRaises(model_stats.Failed):
            model_stats.read_values(self.write(VALUES.replace("-3.0", "-3.0x")))
        with self.assertRaises(model_stats.Failed):
            model_stats.read_values(self.write("name,value\n"))

    def test_parameters(self):
        path = self.write(PARAMETERS)
        self.assertEqual(model_stats.read_parameters(path), {"a0": 445.0, "lsb": 4.38e-4, "lpf_pole": 40e3,
                                                             "lpf_f0": 40e3, "lpf_q": 1.0, "lpf_gain": 4.0})
        with self.assertRaises(model_stats.Failed):
            model_stats.read_parameters(self.write("a0 445\n"))
        with self.assertRaises(model_stats.Failed):
            model_stats.read_parameters(self.write("a0 445 1\nlsb 1e-3\n"))
        with self.assertRaises(model_stats.Failed):
            model_stats.read_parameters(self.write(PARAMETERS.replace("lpf_q 1.0\n", "")))


class Views(unittest.TestCase):
    """The draws' views, read from run folders beside values.csv that are copied from the cases."""

    def setUp(self):
        self.spec = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.spec)
        with open(os.path.join(self.spec, "values.csv"), "w") as stream:
            stream.write(VALUES)
        self.copy("trim", "ac/tt", ["tt_sample_1", "tt_sample_2", "tt_sample_3", "slow_sample_1"])
        self.copy("dnl", "latch/tt_sample_1", ["tt_sample_1", "tt_sample_2"])
        self.copy("latch", "latch/tt_sample_1", [f"{corner}_sample_{k}" for corner in ("tt", "slow")
                                                 for k in range(1, 41)])
        self.copy("lpf", "latch/tt_sample_1", ["tt_sample_1", "tt_sample_2", "tt_sample_3"])

    def copy(self, bench, source, names):
        for name in names:
            target = os.path.join(self.spec, bench, name)
            shutil.copytree(os.path.join(CASES, source), target)
            path = os.path.join(target, "cells.spice")
            with open(path) as stream:
                lines = stream.read().splitlines(keepends=True)
            with open(path, "w") as stream:
                stream.writelines([f"* The cells of bench {bench}\n"] + lines[1:])

    def test_known_views(self):
        views = model_stats.draw_views(os.path.join(self.spec, "values.csv"), ["tt", "slow"])
        self.assertEqual(views, {"offset_raw": "extracted", "latch_offset_sigma": "schematic",
                                 "latch_offset_sigma_corners": "schematic", "trim_dnl": "schematic",
                                 "lpf_offset": "schematic"})

    def test_missing_run_fails(self):
        shutil.rmtree(os.path.join(self.spec, "latch", "slow_sample_40"))
        with self.assertRaises(model_stats.Failed):
            model_stats.draw_views(os.path.join(self.spec, "values.csv"), ["tt", "slow"])
        self.assertEqual(len(model_stats.draw_views(os.path.join(self.spec, "values.csv"), ["tt"])), 4)

    def test_missing_filter_run_fails(self):
        shutil.rmtree(os.path.join(self.spec, "lpf", "tt_sample_2"))
        with self.assertRaises(model_stats.Failed):
            model_stats.draw_views(os.path.join(self.spec, "values.csv"), ["tt"])

    def test_garbled_deck_fails(self):
        with open(os.path.join(self.spec, "trim", "tt_sample_2", "run.sp"), "w") as stream:
            stream.write("* run\n.include cells.spice\n.ends\n")
        with self.assertRaises(model_stats.Failed):
            model_stats.draw_views(os.path.join(self.spec, "values.csv"), ["tt"])


class Run(unittest.TestCase):
    def test_without_stamp_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            values = os.path.join(folder, "values.csv")
            with open(values, "w") as stream:
                stream.write(VALUES)
            with contextlib.redirect_stderr(io.StringIO()) as err:
                code = model_stats.main(["--values", values, "--params", folder, "--out", folder,
                                         "--doc", os.path.join(folder, "stats.md"), "--source", "a run"])
            self.assertEqual(code, 1)
            self.assertIn("stamp.txt", err.getvalue())
            self.assertFalse(os.path.exists(os.path.join(folder, "stats.md")))


class Figures(unittest.TestCase):
    def test_yield_counts_each_limit(self):
        wakes = [wake(0.2, 18.0), wake(-15.5, 18.0), wake(14.9, 25.5), wake(1.0, 24.9, search=2.0)]
        found = model_stats.yields(wakes)
        self.assertAlmostEqual(found["offset"], 0.75)
        self.assertAlmostEqual(found["settle"], 0.75)
        self.assertAlmostEqual(found["both"], 0.5)
        self.assertAlmostEqual(found["search"], 0.75)

    def test_summary_in_both_orders(self):
        for numbers in ([1.0, 2.0, 3.0, 10.0], [10.0, 3.0, 2.0, 1.0]):
            found = model_stats.summary(numbers)
            self.assertEqual((found["min"], found["max"]), (1.0, 10.0))
            self.assertAlmostEqual(found["mean"], 4.0)

    def test_histogram(self):
        bins = model_stats.histogram({"tt": [wake(0.01, 1), wake(0.06, 1), wake(-0.01, 1)], "slow": [wake(0.07, 1)]})
        self.assertEqual([(round(low, 3), counts) for low, _, counts in bins],
                         [(-0.05, {"tt": 1, "slow": 0}), (0.0, {"tt": 1, "slow": 0}), (0.05, {"tt": 1, "slow": 1})])

    def test_linearity_known_answer_in_both_orders(self):
        # y = 7.6 x, the middle level 0.5 mV high: line offset 0.1, worst 0.4 mV of a 152 mV span
        points = [(-10.0, -76.0), (-5.0, -38.0), (0.0, 0.5), (5.0, 38.0), (10.0, 76.0)]
        for ordered in (points, points[::-1]):
            slope, offset, worst = model_stats.linearity(ordered)
            self.assertAlmostEqual(slope, 7.6)
            self.assertAlmostEqual(offset, 0.1)
            self.assertAlmostEqual(worst, 0.4 / 152 * 100)
        slope, _, worst = model_stats.linearity([(x, -y) for x, y in points])
        self.assertAlmostEqual(slope, -7.6)
        self.assertAlmostEqual(worst, -0.4 / 152 * 100)
        self.assertAlmostEqual(model_stats.linearity([(x, 7.6 * x + 2.0) for x, _ in points])[2], 0.0)

    def test_linearity_needs_levels_that_move(self):
        with self.assertRaises(model_stats.Failed):
            model_stats.linearity([(-10.0, 1.0), (10.0, 2.0)])
        with self.assertRaises(model_stats.Failed):
            model_stats.linearity([(-10.0, 1.0), (0.0, 1.0), (10.0, 1.0)])

    def test_levels_table(self):
        levels = [[(x, 7.6 * x) for x in model_stats.LINEARITY_LEVELS_FF], [(x, 7.7 * x) for x in model_stats.LINEARITY_LEVELS_FF]]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "levels.csv")
            with open(path, "w") as stream:
                stream.write(level_rows(levels))
            wakes = model_stats.read_levels(path, 2, model_stats.LINEARITY_LEVELS_FF)
            found = model_stats.linearity_figures(wakes)
            self.assertEqual([round(slope, 6) for slope, _, _ in found], [7.6, 7.7])
            self.assertEqual([ripple for _, _, ripple in found], [0.3, 0.3])
            with self.assertRaises(model_stats.Failed):
                model_stats.read_levels(path, 3, model_stats.LINEARITY_LEVELS_FF)
            with open(path, "w") as stream:
                stream.write(level_rows([levels[0][::-1], levels[1]]))
            with self.assertRaises(model_stats.Failed):
                model_stats.read_levels(path, 2, model_stats.LINEARITY_LEVELS_FF)
            with open(path, "w") as stream:
                stream.write(level_rows(levels).replace(",76.0,", ",76.0x,"))
            with self.assertRaises(model_stats.Failed):
                model_stats.read_levels(path, 2, model_stats.LINEARITY_LEVELS_FF)

    def test_offsets_from_zero_level(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "offsets.csv")
            with open(path, "w") as stream:
                stream.write(level_rows([[(0.0, 1.25)], [(0.0, -3.5)]]))
            wakes = model_stats.read_levels(path, 2, (0.0,))
            self.assertEqual(model_stats.offset_figures(wakes), [1.25, -3.5])

    def test_wake_table_must_be_whole(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wakes.csv")
            with open(path, "w") as stream:
                stream.write(",".join(model_stats.WAKE_COLUMNS) + "\n0,1,0,33,33.2,-0.2,0.1,18.5\n")
            self.assertEqual(model_stats.read_wakes(path, 1)[0]["code"], 33.0)
            with self.assertRaises(model_stats.Failed):
                model_stats.read_wakes(path, 2)
            with open(path, "a") as stream:
                stream.write("1,1,0,33,x,-0.2,0.1,18.5\n")
            with self.assertRaises(model_stats.Failed):
                model_stats.read_wakes(path, 2)


if __name__ == "__main__":
    unittest.main()
