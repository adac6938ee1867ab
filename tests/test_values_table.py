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


if __name__ == "__main__":
    unittest.main()
