# ==================================================================================================
# test_values_table.py  Known answers for the values.csv reader
# ==================================================================================================
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import values_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


class Read(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".csv")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_known_answer(self):
        rows = values_table.read(self.write(HEADER + 'tz,"tt, sigma of 40 samples",-2.5e-1,MOhm,schematic\n'))
        self.assertEqual(rows, [("tz", "tt, sigma of 40 samples", -0.25, "MOhm", "schematic")])

    def test_garbled_fails(self):
        for text in (HEADER + "tz,tt,two,MOhm,s\n", HEADER + "tz,tt,nan,MOhm,s\n",
                     HEADER + "tz,tt,inf,MOhm,s\n", HEADER + "tz,tt,2.0\n", "row,where,value\n", ""):
            with self.subTest(text=text), self.assertRaises(values_table.ValuesError):
                values_table.read(self.write(text))

    def test_missing_fails(self):
        with self.assertRaises(values_table.ValuesError):
            values_table.read("/nonexistent/values.csv")


class Points(unittest.TestCase):
    def test_where(self):
        self.assertEqual(values_table.parse_where("slow ten=2.4e-07 vdd=1.08"),
                         {"corner": "slow", "statistic": None, "count": None, "sample": None,
                          "at": {"ten": "2.4e-07", "vdd": "1.08"}})
        self.assertEqual(values_table.parse_where("fast, sigma of 40 samples")["count"], 40)
        self.assertEqual(values_table.parse_where("tt sample 7")["sample"], 7)

    def test_garbled_where_fails(self):
        for where in ("", "tt,", "tt sample", "tt vdd", "tt, sigma of 2 samples sample 1", "tt  vdd=1"):
            with self.subTest(where=where), self.assertRaises(values_table.ValuesError):
                values_table.parse_where(where)

    def test_every_supply_point(self):
        row = {"at": {"vdd": [1.08, 1.32], "temp": 85}}
        self.assertEqual(values_table.missing_points(row, ["tt", "slow"], [
            "tt temp=85 vdd=1.08", "tt temp=85 vdd=1.32", "slow temp=85 vdd=1.32"]), ["slow temp=85 vdd=1.08"])
        self.assertEqual(values_table.missing_points(row, ["slow"], [
            "slow temp=85 vdd=1.32", "slow temp=85.0 vdd=1.080"]), [])

    def test_point_with_other_conditions_is_not_the_row_point(self):
        self.assertEqual(values_table.missing_points({}, ["tt"], ["tt vdd=1.2"]), ["tt"])
        self.assertEqual(values_table.missing_points({}, ["tt"], ["tt sample 1"]), ["tt"])

    def test_samples(self):
        row = {"samples": 3}
        self.assertEqual(values_table.missing_points(row, ["tt"], ["tt sample 1", "tt sample 3", "tt sample 9"]),
                         ["tt, 1 of 3 samples"])
        row = {"samples": 3, "statistic": "sigma"}
        self.assertEqual(values_table.missing_points(row, ["tt", "slow"], ["tt, sigma of 3 samples",
                                                                           "slow, sigma of 2 samples"]),
                         ["slow, sigma of 3 samples"])


if __name__ == "__main__":
    unittest.main()
