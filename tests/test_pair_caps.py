# ==================================================================================================
# test_pair_caps.py  Known answers for the pair capacitance table
# ==================================================================================================
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import pair_caps  # noqa: E402

CASE = os.path.join(HERE, "cases", "pair_caps_core.spice")
NAMED = [("in", "inp", "inn"), ("out", "outp", "outn")]
CHAINS = [("f", 2, ("inp", "outn"), ("inn", "outp"))]


def write(test, text, suffix=".spice"):
    handle, path = tempfile.mkstemp(suffix=suffix)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    test.addCleanup(os.remove, path)
    return path


class Measure(unittest.TestCase):
    def setUp(self):
        capacitors, devices = pair_caps.read(CASE, "gurmic_tia")
        self.rows = {row[0]: row for row in pair_caps.measure(capacitors, devices, NAMED, CHAINS)}

    def test_coupling_counts_on_both_nets(self):
        _, a, b, ca, cb, difference, percent, met = self.rows["in"]
        self.assertEqual((a, b), ("inp", "inn"))
        self.assertAlmostEqual(ca, 12.0)
        self.assertAlmostEqual(cb, 11.5)
        self.assertAlmostEqual(difference, 0.5)
        self.assertAlmostEqual(percent, 100 * 0.5 / 11.75)
        self.assertTrue(met)

    def test_larger_side_a(self):
        _, _, _, ca, cb, difference, percent, met = self.rows["out"]
        self.assertAlmostEqual(ca, 21.0)
        self.assertAlmostEqual(cb, 16.0)
        self.assertAlmostEqual(difference, 5.0)
        self.assertAlmostEqual(percent, 100 * 5.0 / 18.5)
        self.assertFalse(met)

    def test_string_nodes_in_order_from_the_first_end(self):
        self.assertEqual(self.rows["f1a / f1b"][1:3], ("n_a1", "n_b1"))
        self.assertEqual(self.rows["f2a / f2b"][1:3], ("n_a2", "n_b2"))
        _, _, _, ca, cb, difference, percent, met = self.rows["f1a / f1b"]
        self.assertAlmostEqual(difference, -0.3)
        self.assertAlmostEqual(percent, 100 * 0.3 / 1.15)
        self.assertTrue(met)
        self.assertAlmostEqual(self.rows["f2a / f2b"][3], 0.6)
        self.assertAlmostEqual(self.rows["f2a / f2b"][4], 0.3)

    def test_larger_side_b(self):
        swapped = [("in", "inn", "inp"), ("out", "outn", "outp")]
        capacitors, devices = pair_caps.read(CASE, "gurmic_tia")
        rows = {row[0]: row for row in pair_caps.measure(capacitors, devices, swapped, [])}
        self.assertAlmostEqual(rows["out"][5], -5.0)
        self.assertAlmostEqual(rows["out"][6], 100 * 5.0 / 18.5)
        self.assertAlmostEqual(rows["in"][5], -0.5)

    def test_aim_is_two_femtofarad_or_five_percent(self):
        capacitors = [("x", "vss", 50e-15), ("y", "vss", 47.6e-15), ("p", "vss", 10e-15), ("q", "vss", 7.9e-15),
                      ("u", "vss", 10e-15), ("v", "vss", 7.5e-15)]
        rows = pair_caps.measure(capacitors, [], [("a", "x", "y"), ("b", "p", "q"), ("c", "u", "v")], [])
        self.assertEqual([row[-1] for row in rows], [True, False, False])
        rows = pair_caps.measure(capacitors, [], [("c", "u", "v"), ("c", "q", "u")], [])
        self.assertEqual([row[-1] for row in rows], [False, False])
        rows = pair_caps.measure([("p", "vss", 3e-15), ("q", "vss", 1.2e-15)], [], [("d", "p", "q")], [])
        self.assertTrue(rows[0][-1])

    def test_counts(self):
        _, devices = pair_caps.read(CASE, "gurmic_tia")
        self.assertEqual(pair_caps.drawn_devices(devices), (9, 1))
        schematic = write(self, ".subckt half a b\nx1 a b sub rhigh l=1u $ a comment here\n"
                                "x2 a b cap_cmim w=1u l=1u\n.ends half\n"
                                ".subckt top a b c\nxh1 a b half\nxh2 b c half $ second\n"
                                "xm c a b b sg13_lv_nmos w=1u l=1u\n.ends top\n", ".sp")
        self.assertEqual(pair_caps.schematic_devices(schematic, "top"), 5)

    def test_table_names_run(self):
        lines = pair_caps.table(list(self.rows.values()), "x.spice", "`make pair-caps` at commit abc on 2026-01-01")
        self.assertIn("| out | outp | outn | 21.00 | 16.00 | +5.00 | 27.0 | no |", lines)
        self.assertTrue(lines[-1].startswith("Run: `make pair-caps` at commit abc"))
        self.assertIn("The largest difference is +5.00 fF (out, 27.0%)", " ".join(lines))


class Fails(unittest.TestCase):
    def case_with(self, old, new):
        with open(CASE) as stream:
            text = stream.read()
        self.assertIn(old, text)
        return write(self, text.replace(old, new))

    def test_missing(self):
        with self.assertRaises(pair_caps.PairError):
            pair_caps.read("/nonexistent/gurmic_tia.spice", "gurmic_tia")
        with self.assertRaises(SystemExit) as caught:
            pair_caps.main(["pair_caps.py", "/nonexistent/gurmic_tia.spice", "--stamp", "/nonexistent"])
        self.assertNotIn(caught.exception.code, (0, None))

    def test_run_without_stamp(self):
        with self.assertRaises(SystemExit) as caught:
            pair_caps.main(["pair_caps.py", CASE, "--stamp", "/nonexistent"])
        self.assertIn("stamp.txt", str(caught.exception.code))

    def test_garbled(self):
        for old, new in (("1.5e-14", "fifteen"), ("Cw5 outp outn 1e-15", "Cw5 outp outn"),
                         ("Rfloat0 net_3_2_1 0 1e15", "Q1 a b c npn"),
                         (".subckt gurmic_tia", ".subckt gurmic_tib")):
            with self.subTest(new=new), self.assertRaises(pair_caps.PairError):
                pair_caps.read(self.case_with(old, new), "gurmic_tia")

    def test_broken_string(self):
        capacitors, devices = pair_caps.read(self.case_with("X1 n_a1 n_a2", "X1 n_a1 outp"), "gurmic_tia")
        with self.assertRaises(pair_caps.PairError):
            pair_caps.measure(capacitors, devices, NAMED, CHAINS)

    def test_net_without_capacitance(self):
        capacitors, devices = pair_caps.read(CASE, "gurmic_tia")
        with self.assertRaises(pair_caps.PairError):
            pair_caps.measure(capacitors, devices, [("x", "inp", "vdd")], [])

    def test_empty_cell(self):
        path = write(self, ".subckt gurmic_tia a b\nX0 a b vss rhigh l=1u w=1u\n.ends\n")
        with self.assertRaises(pair_caps.PairError):
            pair_caps.read(path, "gurmic_tia")

    def test_readme_without_markers(self):
        path = write(self, "# Gurmic\n", ".md")
        with self.assertRaises(pair_caps.PairError):
            pair_caps.write_readme(path, ["x"])


if __name__ == "__main__":
    unittest.main()
