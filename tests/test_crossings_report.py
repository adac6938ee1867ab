# ==================================================================================================
# test_crossings_report.py  Known answers for the crossings report
# ==================================================================================================
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings_report  # noqa: E402

# ---- made-up runs --------------------------------------------------------------------------------

LIMITS = """
[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 85

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "gain"
figure = "ac.tz_mohm"
min = 1.5
max = 2.5

[[spec]]
name = "current"
figure = "chan.idd_ua"
max = 160
corners = ["tt"]

[[spec]]
name = "noise_stretch"
figure = "noise.in_fa"
max = 2.2
stretch = true

[[spec]]
name = "sigma"
figure = "ac.tz_mohm"
samples = 16
max = 3
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "settle"
figure = "chan.t_settle_us"
max = 25
corners = ["slow"]
"""


class Runs:
    """A project root with a configuration and a crossing run folder."""

    def __init__(self, test, values):
        self.folder = tempfile.TemporaryDirectory()
        test.addCleanup(self.folder.cleanup)
        root = self.folder.name
        for name, text in (("limits.toml", LIMITS), ("crossings.toml", CONFIG)):
            with open(os.path.join(root, name), "w") as stream:
                stream.write(text)
        self.runs = os.path.join(root, "runs")
        os.makedirs(self.runs)
        plan = []
        for (corner, bench), lines in values.items():
            plan.append(f"{corner} {bench}\n")
            if lines is None:
                continue
            folder = os.path.join(self.runs, corner, bench, "spec")
            os.makedirs(folder)
            with open(os.path.join(folder, "values.csv"), "w") as stream:
                stream.write("row,where,value,unit,netlist\n" + "".join(f"{line},x,schematic\n" for line in lines))
            with open(os.path.join(self.runs, corner, f"{bench}.txt"), "w") as stream:
                stream.write(f"{bench} {corner}: a run\n")
        with open(os.path.join(self.runs, "plan.txt"), "w") as stream:
            stream.writelines(plan)
        with open(os.path.join(self.runs, "started.txt"), "w") as stream:
            stream.write("2026-12-23\n")

    def report(self):
        here = os.getcwd()
        os.chdir(self.folder.name)
        out, err = io.StringIO(), io.StringIO()
        saved = sys.stdout, sys.stderr
        sys.stdout, sys.stderr = out, err
        try:
            code = crossings_report.main(["crossings_report.py", "crossings.toml", "runs"])
        finally:
            sys.stdout, sys.stderr = saved
            os.chdir(here)
        return code, out.getvalue(), err.getvalue()


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


# ---- report --------------------------------------------------------------------------------------

class Report(unittest.TestCase):
    def test_met_rows_and_worst_in_both_orders(self):
        for order in ([("hot", 2.4), ("cold", 1.7)], [("cold", 1.7), ("hot", 2.4)]):
            values = {(corner, "ac"): [f"gain,{corner},{value}"] for corner, value in order}
            code, text, _ = Runs(self, values).report()
            self.assertEqual(code, 0)
            line = row_line(text.split("## 2.")[1], "gain")
            self.assertIn("| 2.4 | hot | 1.7 | 2.4 | met |", line)

    def test_low_side_worst(self):
        values = {("hot", "ac"): ["gain,hot,1.6"], ("cold", "ac"): ["gain,cold,2.3"]}
        _, text, _ = Runs(self, values).report()
        self.assertIn("| 1.6 | hot |", row_line(text.split("## 2.")[1], "gain"))

    def test_miss_fails_and_is_listed(self):
        values = {("hot", "ac"): ["gain,hot,1.3"], ("cold", "ac"): ["gain,cold,2.0"]}
        code, text, err = Runs(self, values).report()
        self.assertEqual(code, 1)
        self.assertIn("missed", row_line(text.split("## 2.")[1], "gain"))
        self.assertIn("**1.3**", text)
        self.assertIn("- gain: 1.3", text)
        self.assertIn("1 missed", err)

    def test_typical_only_row_is_not_judged(self):
        values = {("hot", "chan"): ["current,hot,245", "settle,hot,20.5"],
                  ("cold", "chan"): ["current,cold,100", "settle,cold,26"]}
        code, text, _ = Runs(self, values).report()
        self.assertEqual(code, 1)
        results = text.split("## 2.")[1]
        self.assertIn("reported", row_line(results, "current"))
        self.assertIn("| 26 | cold |", row_line(results, "settle"))
        self.assertIn("missed", row_line(results, "settle"))

    def test_stretch_miss_gates_nothing(self):
        values = {("hot", "noise"): ["noise_stretch,hot,160"], ("cold", "noise"): ["noise_stretch,cold,90"]}
        code, text, _ = Runs(self, values).report()
        self.assertEqual(code, 0)
        self.assertIn("| 160 | hot | 90 | 160 | missed, stretch |", row_line(text.split("## 2.")[1], "noise_stretch"))
        self.assertNotIn("**", text)

    def test_sample_rows_are_left_out(self):
        values = {("hot", "ac"): ["gain,hot,2"], ("cold", "ac"): ["gain,cold,2"]}
        _, text, _ = Runs(self, values).report()
        self.assertNotIn("| sigma |", text)

    def test_missing_run_is_not_measured(self):
        values = {("hot", "ac"): ["gain,hot,2.0"], ("cold", "ac"): None}
        code, text, _ = Runs(self, values).report()
        self.assertEqual(code, 1)
        self.assertIn("not measured", row_line(text.split("## 2.")[1], "gain"))
        self.assertIn("no figure at cold", text)

    def test_garbled_value_fails(self):
        values = {("hot", "ac"): ["gain,hot,abc"], ("cold", "ac"): ["gain,cold,2.0"]}
        code, _, err = Runs(self, values).report()
        self.assertEqual(code, 2)
        self.assertIn("no number", err)

    def test_unknown_corner_fails(self):
        values = {("warm", "ac"): ["gain,warm,2.0"]}
        code, _, err = Runs(self, values).report()
        self.assertEqual(code, 2)
        self.assertIn("warm", err)

    def test_empty_plan_fails(self):
        runs = Runs(self, {})
        code, _, err = runs.report()
        self.assertEqual(code, 2)
        self.assertIn("plans no run", err)


if __name__ == "__main__":
    unittest.main()
