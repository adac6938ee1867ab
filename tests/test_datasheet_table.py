# ------------------------------------------------------------------------------------------------
# test_datasheet_table.py  Known answers for the datasheet's characteristics table
# ------------------------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import datasheet_table as dt  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.rows = [{"name": "tz", "figure": "ac.tz_mohm", "min": 1.5, "max": 2.5, "unit": "MOhm"}]

    def lines(self, csv_text):
        values = dt.read_values(write(self.folder, "values.csv", HEADER + csv_text))
        return dt.table(self.rows, values, "run 1")

    # min, typ, max
    def test_known_answer(self):
        row = self.lines("tz,slow,2.3,MOhm,schematic\ntz,tt,2.0,MOhm,schematic\n"
                         "tz,fast,1.7,MOhm,schematic\n")[2]
        self.assertEqual(row, "| tz | ac.tz_mohm | 1.7 | 2 | 2.3 | 1.5 to 2.5 | MOhm | extracted | met |")

    def test_both_orders(self):
        first = self.lines("tz,fast,1.7,MOhm,s\ntz,slow,2.3,MOhm,s\ntz,tt,2.0,MOhm,s\n")[2]
        second = self.lines("tz,slow,2.3,MOhm,s\ntz,tt,2.0,MOhm,s\ntz,fast,1.7,MOhm,s\n")[2]
        self.assertEqual(first, second)

    def test_miss_above(self):
        row = self.lines("tz,tt,2.0,MOhm,s\ntz,slow,2.6,MOhm,s\n")[2]
        self.assertTrue(row.endswith("| missed |"))

    def test_miss_below(self):
        row = self.lines("tz,tt,2.0,MOhm,s\ntz,fast,1.4,MOhm,s\n")[2]
        self.assertTrue(row.endswith("| missed |"))

    def test_samples_mean(self):
        row = self.lines("tz,tt sample 1,2.0,MOhm,s\ntz,tt sample 2,2.2,MOhm,s\n")[2]
        self.assertIn("| 2.1 (mean of 2) |", row)

    def test_not_measured(self):
        self.assertTrue(self.lines("")[2].endswith("| not measured |"))

    # garbled and missing input
    def test_garbled_value(self):
        with self.assertRaises(dt.TableError):
            self.lines("tz,tt,two,MOhm,s\n")

    def test_short_line(self):
        with self.assertRaises(dt.TableError):
            self.lines("tz,tt,2.0\n")

    def test_wrong_header(self):
        with self.assertRaises(dt.TableError):
            dt.read_values(write(self.folder, "values.csv", "a,b\n"))

    def test_unknown_bench(self):
        self.rows[0]["figure"] = "nobench.x"
        with self.assertRaises(dt.TableError):
            self.lines("tz,tt,2.0,MOhm,s\n")

    def test_missing_file_fails(self):
        script = os.path.join(os.path.dirname(__file__), "..", "doc", "datasheet_table.py")
        sheet = write(self.folder, "sheet.md", f"{dt.BEGIN}\n{dt.END}\n")
        result = subprocess.run([sys.executable, script, "x.toml",
                                 os.path.join(self.folder, "none.csv"), "r", sheet],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing", result.stderr)

    # one column a corner
    def test_corner_columns(self):
        values = dt.read_values(write(self.folder, "values.csv", HEADER +
                                      "tz,fast,1.7,MOhm,s\ntz,tt sample 1,2.1,MOhm,s\n"
                                      "tz,tt sample 2,2.0,MOhm,s\ntz,slow,2.3,MOhm,s\n"))
        row = dt.corner_table(self.rows, values, "run 1")[2]
        self.assertEqual(row, "| tz | ac.tz_mohm | 1.5 to 2.5 | MOhm | extracted | 2 to 2.1 | 2.3 | 1.7 | met |")

    def test_corner_miss(self):
        values = dt.read_values(write(self.folder, "values.csv", HEADER + "tz,slow,2.6,MOhm,s\n"))
        self.assertTrue(dt.corner_table(self.rows, values, "r")[2].endswith("| missed |"))


if __name__ == "__main__":
    unittest.main()
