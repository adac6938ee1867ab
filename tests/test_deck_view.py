# ==================================================================================================
# test_deck_view.py  Known answers for the view read from a run's deck
# ==================================================================================================
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import deck_view  # noqa: E402

CASES = os.path.join(HERE, "cases", "run_folders")
KINDS = {"ac": "deck", "op": "deck", "chan": "deck", "latch": "deck", "flow": "command", "model": "command"}


class Copy:
    """A copy of the hand-written run folders that a test may spoil."""

    def __init__(self, test):
        folder = tempfile.mkdtemp()
        test.addCleanup(shutil.rmtree, folder)
        self.spec = os.path.join(folder, "spec")
        shutil.copytree(CASES, self.spec)

    def path(self, *parts):
        return os.path.join(self.spec, *parts)

    def read(self, *parts):
        with open(self.path(*parts)) as stream:
            return stream.read()

    def write(self, text, *parts, mode="w"):
        with open(self.path(*parts), mode) as stream:
            stream.write(text)


# ---- one deck -----------------------------------------------------------------------------------

class Deck(unittest.TestCase):
    def test_core_instantiated_is_extracted(self):
        self.assertEqual(deck_view.deck_view(os.path.join(CASES, "ac", "tt"), "ac"), "extracted")

    def test_schematic_subcircuits_by_name(self):
        self.assertEqual(deck_view.deck_view(os.path.join(CASES, "op", "tt_vdd_1.08"), "op"), "schematic")

    def test_core_reached_through_the_top(self):
        self.assertEqual(deck_view.deck_view(os.path.join(CASES, "chan", "tt"), "chan"), "extracted")

    def test_schematic_cell_alone(self):
        self.assertEqual(deck_view.deck_view(os.path.join(CASES, "latch", "tt_sample_2"), "latch"), "schematic")

    def test_extracted_cell_defined_but_unused(self):
        runs = Copy(self)
        self.assertEqual(deck_view.deck_view(runs.path("ac", "tt"), "ac"), "extracted")
        runs.write(runs.read("ac", "tt", "run.sp").replace("+ ib gurmic_tia", "+ ib gurmic_tia_amp"), "ac", "tt", "run.sp")
        self.assertEqual(deck_view.deck_view(runs.path("ac", "tt"), "ac"), "schematic")

    def test_schematic_cell_of_several_subcircuits(self):
        runs = Copy(self)
        runs.write("* The cells of bench ac\n* gurmic_tia\n.subckt gurmic_tia_core a b\nr1 a b 1k\n.ends\n"
                   ".subckt gurmic_tia vdd vss inp inn outp outn ib\nxc inp inn gurmic_tia_core\n.ends\n"
                   "* gurmic_bias\n.subckt gurmic_bias vdd vss en ib\n.ends\n", "ac", "tt", "cells.spice")
        self.assertEqual(deck_view.deck_view(runs.path("ac", "tt"), "ac"), "schematic")

    # missing and garbled
    def assert_fails(self, runs, text):
        with self.assertRaises(deck_view.ViewError) as caught:
            deck_view.deck_view(runs.path("ac", "tt"), "ac")
        self.assertIn(text, str(caught.exception))

    def test_missing_deck(self):
        runs = Copy(self)
        os.remove(runs.path("ac", "tt", "run.sp"))
        self.assert_fails(runs, "run.sp")

    def test_missing_cells(self):
        runs = Copy(self)
        os.remove(runs.path("ac", "tt", "cells.spice"))
        self.assert_fails(runs, "cells.spice")

    def test_binary_deck(self):
        runs = Copy(self)
        runs.write(b"\x89PNG\r\n\x1a\n\xff\xfe", "ac", "tt", "run.sp", mode="wb")
        self.assert_fails(runs, "not a text netlist")

    def test_subcircuit_without_end(self):
        runs = Copy(self)
        runs.write("* run at tt\n.include cells.spice\n.subckt half a b\nxtia a b gurmic_tia\n", "ac", "tt", "run.sp")
        self.assert_fails(runs, "no .ends")

    def test_cut_deck(self):
        runs = Copy(self)
        runs.write("* run at tt\n.include cells.spice\n", "ac", "tt", "run.sp")
        self.assert_fails(runs, "no subcircuit instance")

    def test_deck_without_cells(self):
        runs = Copy(self)
        runs.write("* run at tt\nxr a b rhigh w=1u l=2u\n", "ac", "tt", "run.sp")
        self.assert_fails(runs, "includes no cells.spice")

    def test_cells_without_title(self):
        runs = Copy(self)
        runs.write(".subckt gurmic_tia a b\n.ends\n", "ac", "tt", "cells.spice")
        self.assert_fails(runs, "no title line")

    def test_cells_of_another_bench(self):
        runs = Copy(self)
        runs.write(runs.read("chan", "tt", "cells.spice"), "ac", "tt", "cells.spice")
        self.assert_fails(runs, "bench chan, not ac")

    def test_cell_line_without_its_subcircuit(self):
        runs = Copy(self)
        runs.write("* The cells of bench ac\n* gurmic_tia, extracted by Magic\n.subckt other a b\n.ends\n",
                   "ac", "tt", "cells.spice")
        self.assert_fails(runs, "define no subcircuit gurmic_tia")

    def test_extracted_cell_also_in_the_deck(self):
        runs = Copy(self)
        deck = runs.read("ac", "tt", "run.sp").replace(".end\n", ".subckt gurmic_tia vdd vss inp inn outp outn ib\n.ends\n.end\n")
        runs.write(deck, "ac", "tt", "run.sp")
        self.assert_fails(runs, "defined in the deck too")


# ---- the runs behind values.csv -----------------------------------------------------------------

class Folders(unittest.TestCase):
    def test_sweep_point(self):
        self.assertEqual(deck_view.run_folders(CASES, "op", "tt vdd=1.32"), [os.path.join(CASES, "op", "tt_vdd_1.32")])

    def test_statistic_stands_on_every_sample(self):
        self.assertEqual(deck_view.run_folders(CASES, "latch", "tt, sigma of 2 samples"),
                         [os.path.join(CASES, "latch", f"tt_sample_{k}") for k in (1, 2)])

    def test_missing_sample_fails(self):
        with self.assertRaises(deck_view.ViewError):
            deck_view.run_folders(CASES, "latch", "tt, sigma of 3 samples")

    def test_missing_folder_fails(self):
        with self.assertRaises(deck_view.ViewError):
            deck_view.run_folders(CASES, "op", "slow vdd=1.08")

    def test_garbled_where_fails(self):
        for where in ("", "tt,, sigma", "tt sample x", "tt, sigma of 2 samples sample 1"):
            with self.subTest(where=where), self.assertRaises(deck_view.ViewError):
                deck_view.run_folders(CASES, "op", where)


class Rows(unittest.TestCase):
    def test_row_views(self):
        views = deck_view.Views(KINDS)
        self.assertEqual(views.row(CASES, "tz", "ac", [("tt", "schematic"), ("slow", "schematic")]), "extracted")
        self.assertEqual(views.row(CASES, "hr", "op", [("tt vdd=1.08", "schematic"), ("tt vdd=1.32", "schematic")]),
                         "schematic")
        self.assertEqual(views.row(CASES, "slack", "flow", [("tt", "configured")]), "routed")
        self.assertIsNone(views.row(CASES, "none", "ac", []))

    def test_layout_netlist_against_a_schematic_deck(self):
        with self.assertRaises(deck_view.ViewError) as caught:
            deck_view.Views(KINDS).row(CASES, "hr", "op", [("tt vdd=1.08", "layout")])
        self.assertIn("values.csv says 'layout'", str(caught.exception))

    def test_unknown_netlist(self):
        for bench, netlist in (("ac", "configured"), ("flow", "gds")):
            with self.subTest(bench=bench), self.assertRaises(deck_view.ViewError):
                deck_view.Views(KINDS).row(CASES, "x", bench, [("tt", netlist)])

    def test_runs_that_disagree_fail_in_both_orders(self):
        runs = Copy(self)
        shutil.rmtree(runs.path("ac", "slow"))
        shutil.copytree(runs.path("op", "tt_vdd_1.08"), runs.path("ac", "slow"))
        runs.write(runs.read("ac", "slow", "cells.spice").replace("bench op", "bench ac"), "ac", "slow", "cells.spice")
        for entries in ([("tt", "schematic"), ("slow", "schematic")], [("slow", "schematic"), ("tt", "schematic")]):
            with self.subTest(entries=entries), self.assertRaises(deck_view.ViewError) as caught:
                deck_view.Views(KINDS).row(runs.spec, "tz", "ac", entries)
            self.assertIn("disagree", str(caught.exception))

    def test_command_run_must_exist(self):
        runs = Copy(self)
        os.remove(runs.path("flow", "tt", "command.log"))
        with self.assertRaises(deck_view.ViewError):
            deck_view.Views(KINDS).row(runs.spec, "slack", "flow", [("tt", "configured")])
        with self.assertRaises(deck_view.ViewError):
            deck_view.Views(KINDS).row(CASES, "tz", "model", [("tt", "schematic")])

    def test_unknown_command_bench(self):
        with self.assertRaises(deck_view.ViewError):
            deck_view.Views({"flow": "command", "sweep": "command"}).row(CASES, "x", "sweep", [("tt", "configured")])

    def test_bench_kinds(self):
        self.assertEqual(deck_view.bench_kinds({"bench": [{"name": "ac", "deck": "a.sp"},
                                                          {"name": "flow", "command": "x"}]}),
                         {"ac": "deck", "flow": "command"})
        with self.assertRaises(deck_view.ViewError):
            deck_view.bench_kinds({"bench": [{"name": "odd"}]})


if __name__ == "__main__":
    unittest.main()


# ---- the corner in a deck's title line ----------------------------------------------------------

class RunCorner(unittest.TestCase):
    def folder_with(self, title):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, "run.sp"), "w") as stream:
            stream.write(title + "\n.end\n")
        return folder

    def test_known_answer(self):
        folder = self.folder_with("* run at ss, 1.08 V, -20 C, res wcs, cap wcs")
        self.assertEqual(deck_view.run_corner(folder), ("ss", 1.08, -20.0, ", res wcs, cap wcs"))
        folder = self.folder_with("* run at ff, 1.32 V, 85 C")
        self.assertEqual(deck_view.run_corner(folder), ("ff", 1.32, 85.0, ""))

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(deck_view.ViewError):
            deck_view.run_corner("/nonexistent")
        for title in ("* bench ac", "* run at tt, 1.2, 27 C", "* run at tt, 1.2 V, warm C"):
            with self.subTest(title=title), self.assertRaises(deck_view.ViewError):
                deck_view.run_corner(self.folder_with(title))
