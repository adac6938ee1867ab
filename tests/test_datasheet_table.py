# ------------------------------------------------------------------------------------------------
# test_datasheet_table.py  Known answers for the datasheet's characteristics table
# ------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import datasheet_table as dt  # noqa: E402

CASES = os.path.join(HERE, "cases", "run_folders")
HEADER = "row,where,value,unit,netlist\n"

CONFIG = {
    "corner": [{"name": "tt"}, {"name": "slow"}],
    "bench": [{"name": "ac", "deck": "benches/ac.sp"}, {"name": "op", "deck": "benches/op.sp"},
              {"name": "chan", "deck": "benches/chan.sp"}, {"name": "latch", "deck": "benches/latch.sp"},
              {"name": "flow", "command": "python3 flow/flow_report.py build/flow"}],
    "spec": [],
}
TZ = {"name": "tz", "figure": "ac.tz_mohm", "min": 1.5, "max": 2.5, "unit": "MOhm"}
HEADROOM = {"name": "hr", "figure": "op.headroom_mv", "min": 50, "unit": "mV", "corners": ["tt"],
            "at": {"vdd": [1.08, 1.32]}}
FUNCTION = {"name": "zq", "figure": "chan.zq_mohm", "min": 1.5, "max": 2.5, "unit": "MOhm", "corners": ["tt"]}
SIGMA = {"name": "vos", "figure": "latch.vos_mv", "statistic": "sigma", "samples": 2, "max": 3, "unit": "mV"}
SAMPLES = {"name": "vos_each", "figure": "latch.vos_mv", "samples": 2, "min": -15, "max": 15, "unit": "mV"}
SLACK = {"name": "slack", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns", "corners": ["tt"]}


class Table(unittest.TestCase):
    def setUp(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        self.spec = os.path.join(folder, "spec")
        shutil.copytree(CASES, self.spec)
        self.rows = [dict(TZ)]

    def judge(self, csv_text):
        path = os.path.join(self.spec, "values.csv")
        with open(path, "w") as handle:
            handle.write(HEADER + csv_text)
        return dt.Judge(dict(CONFIG, spec=self.rows), dt.read_values(path), self.spec)

    def lines(self, csv_text, make=None):
        judge = self.judge(csv_text)
        return (make or dt.table)(self.rows, judge, "run 1")

    def row(self, csv_text, make=None):
        return self.lines(csv_text, make)[2]

    # min, typ, max
    def test_known_answer(self):
        row = self.row("tz,slow,2.3,MOhm,schematic\ntz,tt,2.0,MOhm,schematic\n")
        self.assertEqual(row, "| tz | ac.tz_mohm | 2 | 2 | 2.3 | 1.5 to 2.5 | MOhm | extracted | met |")

    def test_both_orders(self):
        first = self.row("tz,slow,2.3,MOhm,schematic\ntz,tt,2.0,MOhm,schematic\n")
        second = self.row("tz,tt,2.0,MOhm,schematic\ntz,slow,2.3,MOhm,schematic\n")
        self.assertEqual(first, second)

    def test_miss_above(self):
        self.assertTrue(self.row("tz,tt,2.0,MOhm,schematic\ntz,slow,2.6,MOhm,schematic\n").endswith("| missed |"))

    def test_miss_below(self):
        self.assertTrue(self.row("tz,tt,1.4,MOhm,schematic\ntz,slow,2.0,MOhm,schematic\n").endswith("| missed |"))

    def test_not_measured(self):
        self.assertTrue(self.row("").endswith("|  | not measured |"))

    def test_stretch(self):
        self.rows[0]["stretch"] = True
        self.assertTrue(self.row("tz,tt,2.0,MOhm,schematic\ntz,slow,2.6,MOhm,schematic\n")
                        .endswith("| missed (stretch) |"))

    # views read from the runs
    def test_views_of_both_kinds(self):
        self.rows = [dict(TZ), dict(HEADROOM), dict(FUNCTION), dict(SIGMA), dict(SLACK)]
        lines = self.lines("tz,tt,2.0,MOhm,schematic\ntz,slow,2.3,MOhm,schematic\n"
                           "hr,tt vdd=1.08,75.8,mV,schematic\nhr,tt vdd=1.32,105.8,mV,schematic\n"
                           "zq,tt,1.999,MOhm,schematic\n"
                           'vos,"tt, sigma of 2 samples",1.38,mV,schematic\n'
                           "slack,tt,247.2,ns,configured\n")
        views = {line.split(" | ")[0][2:]: line.split(" | ")[7] for line in lines[2:7]}
        self.assertEqual(views, {"tz": "extracted", "hr": "schematic", "zq": "extracted", "vos": "schematic",
                                 "slack": "routed"})
        self.assertTrue(all(line.endswith("| met |") for line in lines[2:7]))

    def test_layout_netlist_on_a_schematic_deck_fails(self):
        self.rows = [dict(HEADROOM)]
        with self.assertRaises(dt.TableError):
            self.lines("hr,tt vdd=1.08,75.8,mV,layout\nhr,tt vdd=1.32,105.8,mV,schematic\n")

    def test_runs_that_disagree_fail(self):
        shutil.rmtree(os.path.join(self.spec, "ac", "slow"))
        shutil.copytree(os.path.join(self.spec, "op", "tt_vdd_1.08"), os.path.join(self.spec, "ac", "slow"))
        path = os.path.join(self.spec, "ac", "slow", "cells.spice")
        with open(path) as handle:
            text = handle.read().replace("bench op", "bench ac")
        with open(path, "w") as handle:
            handle.write(text)
        with self.assertRaises(dt.TableError) as caught:
            self.lines("tz,tt,2.0,MOhm,schematic\ntz,slow,2.3,MOhm,schematic\n")
        self.assertIn("disagree", str(caught.exception))

    def test_missing_deck_fails(self):
        os.remove(os.path.join(self.spec, "ac", "slow", "run.sp"))
        with self.assertRaises(dt.TableError):
            self.lines("tz,tt,2.0,MOhm,schematic\ntz,slow,2.3,MOhm,schematic\n")

    def test_garbled_deck_fails(self):
        with open(os.path.join(self.spec, "ac", "tt", "run.sp"), "w") as handle:
            handle.write("* run at tt\n.include cells.spice\n.subckt gurmic_afe a b\nxtia a b gurmic_tia\n")
        with self.assertRaises(dt.TableError):
            self.lines("tz,tt,2.0,MOhm,schematic\ntz,slow,2.3,MOhm,schematic\n")

    def test_missing_run_folder_fails(self):
        with self.assertRaises(dt.TableError):
            self.lines("tz,tt,2.0,MOhm,schematic\ntz,fast,1.7,MOhm,schematic\n")

    def test_unknown_bench(self):
        self.rows[0]["figure"] = "nobench.x"
        with self.assertRaises(dt.TableError):
            self.lines("tz,tt,2.0,MOhm,schematic\n")

    # every corner and supply point
    def test_one_corner_is_incomplete(self):
        lines = self.lines("tz,tt,2.0,MOhm,schematic\n")
        self.assertTrue(lines[2].endswith("| extracted | incomplete |"))
        self.assertIn("Row tz is incomplete, with no value at slow.", lines)

    def test_one_supply_is_incomplete(self):
        self.rows = [dict(HEADROOM)]
        lines = self.lines("hr,tt vdd=1.32,105.8,mV,schematic\n")
        self.assertTrue(lines[2].endswith("| incomplete |"))
        self.assertIn("Row hr is incomplete, with no value at tt vdd=1.08.", lines)

    def test_miss_outranks_incomplete(self):
        self.rows = [dict(HEADROOM)]
        self.assertTrue(self.row("hr,tt vdd=1.08,31.5,mV,schematic\n").endswith("| missed |"))

    def test_samples_and_their_count(self):
        self.rows = [dict(SAMPLES)]
        row = self.row("vos_each,tt sample 1,2.0,mV,schematic\nvos_each,tt sample 2,2.2,mV,schematic\n")
        self.assertIn("| 2.1 (mean of 2) |", row)
        self.assertTrue(row.endswith("| met |"))
        lines = self.lines("vos_each,tt sample 2,2.2,mV,schematic\n")
        self.assertTrue(lines[2].endswith("| incomplete |"))
        self.assertIn("Row vos_each is incomplete, with no value at tt, 1 of 2 samples.", lines)

    def test_statistic_of_fewer_samples_is_incomplete(self):
        self.rows = [dict(SIGMA, samples=40)]
        self.assertTrue(self.row('vos,"tt, sigma of 2 samples",1.38,mV,schematic\n').endswith("| incomplete |"))

    # garbled and missing input
    def test_garbled_value(self):
        with self.assertRaises(dt.TableError):
            self.lines("tz,tt,two,MOhm,schematic\n")

    def test_short_line(self):
        with self.assertRaises(dt.TableError):
            self.lines("tz,tt,2.0\n")

    def test_wrong_header(self):
        path = os.path.join(self.spec, "values.csv")
        with open(path, "w") as handle:
            handle.write("a,b\n")
        with self.assertRaises(dt.TableError):
            dt.read_values(path)

    def test_missing_file_fails(self):
        script = os.path.join(HERE, "..", "doc", "datasheet_table.py")
        sheet = os.path.join(self.spec, "sheet.md")
        with open(sheet, "w") as handle:
            handle.write(f"{dt.BEGIN}\n{dt.END}\n")
        result = subprocess.run([sys.executable, script, "x.toml", os.path.join(self.spec, "none.csv"), "r", sheet],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing", result.stderr)

    # one column a corner
    def test_corner_columns(self):
        self.rows = [dict(TZ), dict(HEADROOM)]
        lines = self.lines("tz,slow,2.3,MOhm,schematic\ntz,tt,2.0,MOhm,schematic\n"
                           "hr,tt vdd=1.32,105.8,mV,schematic\nhr,tt vdd=1.08,75.8,mV,schematic\n", dt.corner_table)
        self.assertEqual(lines[2], "| tz | ac.tz_mohm | 1.5 to 2.5 | MOhm | extracted | 2 | 2.3 |  | met |")
        self.assertEqual(lines[3], "| hr | op.headroom_mv | ≥ 50 | mV | schematic | 75.8 to 105.8 |  |  | met |")

    def test_corner_miss(self):
        row = self.row("tz,tt,2.0,MOhm,schematic\ntz,slow,2.6,MOhm,schematic\n", dt.corner_table)
        self.assertTrue(row.endswith("| missed |"))


if __name__ == "__main__":
    unittest.main()
