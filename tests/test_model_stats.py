# ================================================================================================
# test_model_stats.py  Known answers for the model statistics' readers and figures
# ================================================================================================
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import model_stats  # noqa: E402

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
"""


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
        path = self.write("a0 4.45e+02\nlsb 4.38e-04\n")
        self.assertEqual(model_stats.read_parameters(path), {"a0": 445.0, "lsb": 4.38e-4})
        with self.assertRaises(model_stats.Failed):
            model_stats.read_parameters(self.write("a0 445\n"))
        with self.assertRaises(model_stats.Failed):
            model_stats.read_parameters(self.write("a0 445 1\nlsb 1e-3\n"))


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
