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

[[spec]]
name = "raw"
figure = "trim.vos_raw_mv"
samples = 40
"""

CONFIG = """
include = "gurmic.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "chan"
deck = "benches/chan.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "trim"
deck = "benches/trim.sp"

[[spec]]
name = "settle"
figure = "chan.t_settle_us"
max = 25
corners = ["slow"]

[[spec]]
name = "headroom"
figure = "op.headroom_mv"
min = 50
at = { vdd = [1.08, 1.32] }
"""

EXTRACTED = ("* run at {corner}\n.include cells.spice\nxtia a b gurmic_tia\n.end\n",
             "* The cells of bench {bench}\n* gurmic_tia, extracted by Magic\n.subckt gurmic_tia a b\n.ends\n")
SCHEMATIC = ("* run at {corner}\n.include cells.spice\nxamp a b gurmic_tia_amp\nxb a b gurmic_bias\n"
             ".subckt gurmic_tia_amp a b\nxm1 a b a b sg13_lv_nmos w=1u l=1u\n.ends\n.end\n",
             "* The cells of bench {bench}\n* gurmic_bias\n.subckt gurmic_bias a b\n.ends\n")
DECKS = {"op": SCHEMATIC}
STAMP = "commit = 1d41d9a\ntree = clean\ndate = 2026-12-23 09:05 UTC\ncommand = make crossings\n"


def put(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)


class Runs:
    """A project root with a configuration and a crossing run folder. values maps (corner, bench)
    to the lines row,where,value of its values.csv (None: no table) and, optionally, its exit
    status."""

    def __init__(self, test, values, stamp=STAMP):
        self.folder = tempfile.TemporaryDirectory()
        test.addCleanup(self.folder.cleanup)
        root = self.folder.name
        put(os.path.join(root, "gurmic.limits.toml"), LIMITS)
        put(os.path.join(root, "crossings.toml"), CONFIG)
        self.runs = os.path.join(root, "runs")
        os.makedirs(self.runs)
        plan = []
        for (corner, bench), given in values.items():
            lines, status = given if isinstance(given, tuple) else (given, 0)
            plan.append(f"{corner} {bench}\n")
            if status is not None:
                put(os.path.join(self.runs, corner, f"{bench}.status"), f"{status}\n")
            put(os.path.join(self.runs, corner, f"{bench}.txt"), f"{bench} {corner}: a run\n")
            if lines is None:
                continue
            spec = os.path.join(self.runs, corner, bench, "spec")
            put(os.path.join(spec, "values.csv"),
                "row,where,value,unit,netlist\n" + "".join(f"{line},x,schematic\n" for line in lines))
            deck, cells = DECKS.get(bench, EXTRACTED)
            for where in {line.split(",")[1] for line in lines}:
                folder = os.path.join(spec, bench, where.replace(" ", "_").replace("=", "_"))
                put(os.path.join(folder, "run.sp"), deck.format(corner=corner))
                put(os.path.join(folder, "cells.spice"), cells.format(bench=bench))
        put(os.path.join(self.runs, "plan.txt"), "".join(plan))
        if stamp is not None:
            put(os.path.join(self.runs, "stamp.txt"), stamp)

    def report(self, *extra):
        here = os.getcwd()
        os.chdir(self.folder.name)
        out, err = io.StringIO(), io.StringIO()
        saved = sys.stdout, sys.stderr
        sys.stdout, sys.stderr = out, err
        try:
            code = crossings_report.main(["crossings_report.py", "crossings.toml", "runs", *extra])
        finally:
            sys.stdout, sys.stderr = saved
            os.chdir(here)
        return code, out.getvalue(), err.getvalue()


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def results(text):
    return text.split("## 2.")[1].split("## 3.")[0]


# ---- report --------------------------------------------------------------------------------------

class Report(unittest.TestCase):
    def test_met_rows_and_worst_in_both_orders(self):
        for order in ([("hot", 2.4), ("cold", 1.7)], [("cold", 1.7), ("hot", 2.4)]):
            values = {(corner, "ac"): [f"gain,{corner},{value}"] for corner, value in order}
            code, text, _ = Runs(self, values).report()
            self.assertEqual(code, 0)
            self.assertIn("| extracted | 2.4 | hot | 1.7 | 2.4 | met |", row_line(results(text), "gain"))

    def test_low_side_worst(self):
        values = {("hot", "ac"): ["gain,hot,1.6"], ("cold", "ac"): ["gain,cold,2.3"]}
        _, text, _ = Runs(self, values).report()
        self.assertIn("| 1.6 | hot |", row_line(results(text), "gain"))

    def test_miss_fails_and_is_listed(self):
        values = {("hot", "ac"): (["gain,hot,1.3"], 1), ("cold", "ac"): ["gain,cold,2.0"]}
        code, text, err = Runs(self, values).report()
        self.assertEqual(code, 1)
        self.assertIn("missed", row_line(results(text), "gain"))
        self.assertIn("**1.3**", text)
        self.assertIn("- gain: 1.3", text)
        self.assertIn("1 missed", err)
        self.assertIn("0 runs failed", err)

    def test_typical_only_row_is_not_judged(self):
        values = {("hot", "chan"): (["current,hot,245", "settle,hot,20.5"], 1),
                  ("cold", "chan"): (["current,cold,100", "settle,cold,26"], 1)}
        code, text, _ = Runs(self, values).report()
        self.assertEqual(code, 1)
        self.assertIn("reported", row_line(results(text), "current"))
        self.assertIn("| 26 | cold |", row_line(results(text), "settle"))
        self.assertIn("missed", row_line(results(text), "settle"))
        self.assertIn("Every one of the 2 runs printed every figure", text)

    def test_stretch_miss_gates_nothing(self):
        values = {("hot", "noise"): ["noise_stretch,hot,160"], ("cold", "noise"): ["noise_stretch,cold,90"]}
        code, text, _ = Runs(self, values).report()
        self.assertEqual(code, 0)
        self.assertIn("| 160 | hot | 90 | 160 | missed, stretch |", row_line(results(text), "noise_stretch"))
        self.assertNotIn("**", text)

    def test_views_are_read_from_the_decks(self):
        values = {("hot", "ac"): ["gain,hot,2"], ("hot", "op"): ["headroom,hot vdd=1.08,80", "headroom,hot vdd=1.32,90"]}
        code, text, _ = Runs(self, values).report()
        self.assertEqual(code, 0)
        self.assertIn("| 1.5 to 2.5 |  | extracted |", row_line(results(text), "gain"))
        self.assertIn("| schematic |", row_line(results(text), "headroom"))
        self.assertIn("The decks of ac simulate the TIA core's extraction", text)
        self.assertIn("The decks of op simulate schematic cells and subcircuits only.", text)

    def test_garbled_deck_fails(self):
        values = {("hot", "ac"): ["gain,hot,2"]}
        runs = Runs(self, values)
        put(os.path.join(runs.runs, "hot", "ac", "spec", "ac", "hot", "run.sp"), "* run\n.subckt x a\n")
        code, _, err = runs.report()
        self.assertEqual(code, 2)
        self.assertIn("no .ends", err)

    def test_missing_deck_fails(self):
        runs = Runs(self, {("hot", "ac"): ["gain,hot,2"]})
        os.remove(os.path.join(runs.runs, "hot", "ac", "spec", "ac", "hot", "run.sp"))
        code, _, err = runs.report()
        self.assertEqual(code, 2)
        self.assertIn("run.sp", err)

    # rows and runs that are not whole
    def test_rows_not_run_are_listed(self):
        values = {("hot", "ac"): ["gain,hot,2"], ("cold", "ac"): ["gain,cold,2"]}
        _, text, _ = Runs(self, values).report()
        self.assertNotIn("| sigma |", text)
        self.assertIn("- Over mismatch samples, which a crossing run leaves out: sigma.", text)
        self.assertIn("- Bench chan, not in the plan: current and settle.", text)
        self.assertIn("- Bench trim, not in the plan: raw.", text)

    def test_missing_run_is_not_measured(self):
        values = {("hot", "ac"): ["gain,hot,2.0"], ("cold", "ac"): (None, 1)}
        code, text, _ = Runs(self, values).report()
        self.assertEqual(code, 1)
        self.assertIn("not measured", row_line(results(text), "gain"))
        self.assertIn("- gain: no figure at cold.", text)
        self.assertIn("- ac at cold: exit 1, figures missing (gain at cold).", text)

    def test_one_supply_of_a_sweep_missing_fails(self):
        for printed in ("1.08", "1.32"):
            lost = "1.32" if printed == "1.08" else "1.08"
            values = {("hot", "op"): ([f"headroom,hot vdd={printed},80"], 1)}
            code, text, err = Runs(self, values).report()
            self.assertEqual(code, 1)
            self.assertIn("not measured", row_line(results(text), "headroom"))
            self.assertIn(f"- headroom: no figure at hot vdd={lost}.", text)
            self.assertIn("1 runs failed", err)

    def test_failed_run_without_a_miss(self):
        values = {("hot", "ac"): (["gain,hot,2.0"], 1)}
        code, text, err = Runs(self, values).report()
        self.assertEqual(code, 1)
        self.assertIn("- ac at hot: exit 1, no missed row explains it.", text)
        self.assertIn("| met |", row_line(results(text), "gain"))
        self.assertIn("1 runs failed", err)

    def test_signoff_error_fails_even_with_a_miss(self):
        values = {("hot", "ac"): (["gain,hot,1.0"], 2)}
        code, text, _ = Runs(self, values).report()
        self.assertEqual(code, 1)
        self.assertIn("- ac at hot: exit 2, no missed row explains it.", text)

    def test_exit_zero_with_a_point_missing(self):
        values = {("hot", "op"): (["headroom,hot vdd=1.08,80"], 0)}
        code, text, _ = Runs(self, values).report()
        self.assertEqual(code, 1)
        self.assertIn("- op at hot: exit 0, but figures are missing (headroom at hot vdd=1.32).", text)

    def test_missing_status_fails(self):
        values = {("hot", "ac"): (["gain,hot,2.0"], None)}
        code, _, err = Runs(self, values).report()
        self.assertEqual(code, 2)
        self.assertIn("exit status is unknown", err)

    def test_garbled_status_fails(self):
        runs = Runs(self, {("hot", "ac"): ["gain,hot,2.0"]})
        put(os.path.join(runs.runs, "hot", "ac.status"), "passed\n")
        code, _, err = runs.report()
        self.assertEqual(code, 2)
        self.assertIn("no exit status", err)

    # the run's own record
    def test_run_is_named(self):
        _, text, _ = Runs(self, {("hot", "ac"): ["gain,hot,2.0"]}).report()
        self.assertIn("The runs were made by `make crossings` at commit 1d41d9a (clean tree) on 2026-12-23, "
                      "started at 2026-12-23 09:05 UTC.", text)

    def test_missing_or_garbled_stamp_fails(self):
        for stamp in (None, "commit = HEAD\n"):
            code, _, err = Runs(self, {("hot", "ac"): ["gain,hot,2.0"]}, stamp=stamp).report()
            self.assertEqual(code, 2)
            self.assertIn("stamp.txt", err)

    # summary paragraph
    def test_summary_of_locked_and_own_rows(self):
        values = {("hot", "ac"): ["gain,hot,2.0"], ("cold", "ac"): ["gain,cold,2.2"],
                  ("hot", "op"): (["headroom,hot vdd=1.08,31.5", "headroom,hot vdd=1.32,90"], 1)}
        runs = Runs(self, values)
        document = os.path.join(runs.folder.name, "README.md")
        put(document, f"Before.\n\n{crossings_report.BEGIN}\nold words\n{crossings_report.END}\n\nAfter.\n")
        code, _, _ = runs.report("--summary", document)
        self.assertEqual(code, 1)
        with open(document) as stream:
            text = stream.read()
        self.assertIn("every locked row run there is met at the 2 crossings, and the project's row headroom is "
                      "missed (31.5 at hot vdd=1.08, limit >= 50).", text)
        self.assertIn("at commit 1d41d9a (clean tree)", text)
        self.assertTrue(text.startswith("Before.\n\n") and text.endswith("\n\nAfter.\n"))
        self.assertNotIn("old words", text)

    def test_summary_of_a_locked_miss(self):
        values = {("hot", "ac"): (["gain,hot,2.6"], 1)}
        runs = Runs(self, values)
        document = os.path.join(runs.folder.name, "README.md")
        put(document, f"{crossings_report.BEGIN}\n{crossings_report.END}\n")
        runs.report("--summary", document)
        with open(document) as stream:
            self.assertIn("of the 1 locked rows run there, 0 are met and gain is missed", stream.read())

    def test_summary_without_markers_fails(self):
        runs = Runs(self, {("hot", "ac"): ["gain,hot,2.0"]})
        document = os.path.join(runs.folder.name, "README.md")
        put(document, "no markers\n")
        code, _, err = runs.report("--summary", document)
        self.assertEqual(code, 2)
        self.assertIn("markers", err)

    # garbled plans and values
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
