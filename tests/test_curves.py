# ------------------------------------------------------------------------------------------------
# test_curves.py  Known answers for the curves' readers, views and captions
# ------------------------------------------------------------------------------------------------
import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import curves  # noqa: E402

CASES = os.path.join(HERE, "cases", "run_folders")
STAMP = "commit = 82e805f\ntree = clean\ndate = 2026-12-23 12:27 UTC\ncommand = make curves\n"
HISTOGRAM = "low_mv,high_mv,tt,slow,fast\n-0.050,0.000,20,50,0\n0.000,0.050,120,100,150\n0.050,0.100,60,50,50\n"


def put(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)


class Folder(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.root)

    def runs(self, bench, sources):
        """Curves' run folders (bench-corner/spec/bench/corner) copied from the cases."""
        for corner, source in sources.items():
            target = curves.run_folder(self.root, bench, corner)
            shutil.copytree(os.path.join(CASES, source), target)
            cells = os.path.join(target, "cells.spice")
            with open(cells) as stream:
                text = stream.read()
            put(cells, text.replace(text.splitlines()[0], f"* The cells of bench {bench}"))


class Readers(Folder):
    def test_complex_table_keeps_the_real_part(self):
        path = os.path.join(self.root, "ac_tz.txt")
        put(path, "frequency z\n1e3 0 2.0e6 -1e3\n1e4 0 1.99e6 -2e3\n")
        self.assertEqual(curves.read_table(path), {"frequency": [1e3, 1e4], "z": [2.0e6, 1.99e6]})

    def test_garbled_table_fails(self):
        path = os.path.join(self.root, "ac_tz.txt")
        for text in ("frequency z\n1e3 2e6\n", "frequency z\n1e3 2e6\n1e4 x\n", "frequency z\n1e3 2e6\n1e4\n"):
            with self.subTest(text=text):
                put(path, text)
                with self.assertRaises(curves.Missing):
                    curves.read_table(path)
        with self.assertRaises(curves.Missing):
            curves.read_table(os.path.join(self.root, "none.txt"))

    def test_histogram_counts_its_wake_ups(self):
        path = os.path.join(self.root, "vos_cal_histogram.csv")
        put(path, HISTOGRAM)
        edges, counts, wakes = curves.read_histogram(path)
        self.assertEqual(wakes, 200)
        self.assertEqual(edges[0], (-0.05, 0.0))
        self.assertEqual(counts["slow"], [50, 100, 50])

    def test_garbled_histogram_fails(self):
        path = os.path.join(self.root, "vos_cal_histogram.csv")
        for text in (HISTOGRAM.replace("120", "121"), HISTOGRAM.replace("low_mv", "bin"), HISTOGRAM + "0.1,0.15,1\n",
                     HISTOGRAM.replace("60", "six"), "", "low_mv,high_mv,tt,slow,fast\n0,0.05,0,0,0\n0.05,0.1,0,0,0\n"):
            with self.subTest(text=text):
                put(path, text)
                with self.assertRaises(curves.Missing):
                    curves.read_histogram(path)


class Views(Folder):
    def test_extracted_core(self):
        self.runs("ac", {"tt": "ac/tt", "slow": "ac/slow", "fast": "ac/tt"})
        self.assertEqual(curves.figure_view(self.root, "ac", curves.CORNERS), "extracted")

    def test_schematic(self):
        self.runs("op", {"tt": "op/tt_vdd_1.08"})
        self.assertEqual(curves.figure_view(self.root, "op", ["tt"]), "schematic")

    def test_runs_that_disagree_fail(self):
        self.runs("ac", {"tt": "ac/tt", "slow": "op/tt_vdd_1.08", "fast": "ac/tt"})
        with self.assertRaises(curves.Missing) as caught:
            curves.figure_view(self.root, "ac", curves.CORNERS)
        self.assertIn("disagree", str(caught.exception))

    def test_missing_deck_fails(self):
        self.runs("ac", {"tt": "ac/tt"})
        os.remove(os.path.join(curves.run_folder(self.root, "ac", "tt"), "run.sp"))
        with self.assertRaises(curves.Missing):
            curves.figure_view(self.root, "ac", ["tt"])


class Captions(Folder):
    def stamp(self, text=STAMP):
        put(os.path.join(self.root, "stamp.txt"), text)
        return curves.read_stamp(self.root)

    def test_footnote(self):
        self.assertEqual(curves.record(self.stamp()), "make curves, commit 82e805f, 2026-12-23")
        dirty = self.stamp(STAMP.replace("clean", "dirty, 2 changed"))
        self.assertEqual(curves.record(dirty), "make curves, commit 82e805f with uncommitted changes, 2026-12-23")

    def test_curves_caption(self):
        views = {"ac": "extracted", "loop": "extracted", "noise": "extracted", "chan": "extracted"}
        text = curves.curves_caption(self.stamp(), views)
        self.assertTrue(text.startswith("The curves below were made by `make curves` at commit 82e805f (clean tree) "
                                        "on 2026-12-23 (doc/curves.py)"))
        self.assertIn("from its drawn and extracted layout", text)
        views["noise"] = "schematic"
        self.assertIn("the noise curves show the schematic view", curves.curves_caption(self.stamp(), views))

    def test_histogram_caption(self):
        self.assertIn("shown for 200 wake-ups a corner", curves.histogram_caption(self.stamp(), 200))

    def test_rewrite(self):
        sheet = os.path.join(self.root, "sheet.md")
        put(sheet, "Head.\n\n<!-- curves: begin -->\nold\n<!-- curves: end -->\n\nTail.\n")
        curves.rewrite(sheet, curves.CURVES_MARKS, "new words")
        with open(sheet) as stream:
            self.assertEqual(stream.read(), "Head.\n\n<!-- curves: begin -->\nnew words\n<!-- curves: end -->\n\nTail.\n")
        with self.assertRaises(curves.Missing):
            curves.rewrite(sheet, curves.HISTOGRAM_MARKS, "x")

    def test_missing_or_garbled_stamp_fails(self):
        with self.assertRaises(curves.Missing):
            curves.read_stamp(self.root)
        with self.assertRaises(curves.Missing):
            self.stamp("commit = 82e805f\n")


class Histogram(Folder):
    def test_picture_and_caption(self):
        put(os.path.join(self.root, "stamp.txt"), STAMP.replace("make curves", "make model-stats MODEL_WAKES=200"))
        put(os.path.join(self.root, "vos_cal_histogram.csv"), HISTOGRAM)
        sheet = os.path.join(self.root, "sheet.md")
        put(sheet, "<!-- histogram: begin -->\n<!-- histogram: end -->\n")
        picture = os.path.join(self.root, "histogram.png")
        with contextlib.redirect_stdout(io.StringIO()):
            code = curves.main(["curves.py", "--histogram", os.path.join(self.root, "vos_cal_histogram.csv"),
                                picture, "--datasheet", sheet])
        self.assertEqual(code, 0)
        self.assertGreater(os.path.getsize(picture), 1000)
        with open(sheet) as stream:
            self.assertIn("200 wake-ups a corner", stream.read())

    def test_without_stamp_fails(self):
        put(os.path.join(self.root, "vos_cal_histogram.csv"), HISTOGRAM)
        picture = os.path.join(self.root, "histogram.png")
        with contextlib.redirect_stderr(io.StringIO()):
            code = curves.main(["curves.py", "--histogram", os.path.join(self.root, "vos_cal_histogram.csv"), picture])
        self.assertEqual(code, 1)
        self.assertFalse(os.path.exists(picture))


if __name__ == "__main__":
    unittest.main()
