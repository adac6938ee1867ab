# ------------------------------------------------------------------------------------------------
# test_flow_cells.py  Known answers for the routed logic's cell counts
# ------------------------------------------------------------------------------------------------
import json
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import flow_cells  # noqa: E402

STAMP = "commit = 82e805f\ntree = clean\ndate = 2026-12-23 12:50 UTC\ncommand = make flow-cells\n"
METRICS = {
    "finish__design__instance__count__class:fill_cell": 3,
    "finish__design__instance__area__class:fill_cell": 10.5,
    "finish__design__instance__count__class:sequential_cell": 2,
    "finish__design__instance__area__class:sequential_cell": 97.9776,
    "finish__design__instance__count__class:inverter": 1,
    "finish__design__instance__area__class:inverter": 5.4432,
    "finish__design__instance__count": 3,
    "finish__design__instance__area": 103.4208,
}
CELLS = ["sg13g2_dfrbpq_1", "sg13g2_fill_8", "sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_dfrbpq_1", "sg13g2_fill_2"]


def put(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)


def components(masters, count=None):
    lines = [f"    - I{number} {master} + PLACED ( {number * 960} 0 ) N ;\n" for number, master in enumerate(masters)]
    return (f"VERSION 5.8 ;\nCOMPONENTS {len(masters) if count is None else count} ;\n" + "".join(lines)
            + "END COMPONENTS\nPINS 0 ;\nEND PINS\nEND DESIGN\n")


class Counts(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.work)
        self.write(METRICS, CELLS)
        put(os.path.join(self.work, "stamp.txt"), STAMP)

    def write(self, metrics, masters, count=None):
        put(os.path.join(self.work, "logs", flow_cells.DESIGN, "6_report.json"), json.dumps(metrics))
        put(os.path.join(self.work, "results", flow_cells.DESIGN, "6_final.def"), components(masters, count))

    def test_known_answer(self):
        lines, total, fill = flow_cells.table(self.work)
        self.assertEqual((total, fill), (3, 3))
        self.assertIn("| flip-flops | 2 | 98.0 |", lines)
        self.assertIn("| inverters | 1 | 5.4 |", lines)
        self.assertIn("| all but fill | 3 | 103.4 |", lines)
        self.assertIn("| fill | 3 | 10.5 |", lines)
        self.assertIn("`make flow-cells` at commit 82e805f (clean tree) on 2026-12-23", lines[0])

    def test_report_and_placement_must_agree(self):
        for masters in (CELLS + ["sg13g2_inv_1"], CELLS + ["sg13g2_fill_1"], CELLS[:-1]):
            with self.subTest(masters=masters):
                self.write(METRICS, masters)
                with self.assertRaises(flow_cells.CountError):
                    flow_cells.table(self.work)

    def test_decap_fails(self):
        self.write(METRICS, CELLS + ["sg13g2_decap_4"])
        with self.assertRaises(flow_cells.CountError) as caught:
            flow_cells.table(self.work)
        self.assertIn("decap", str(caught.exception))

    def test_unknown_class_fails(self):
        self.write(dict(METRICS, **{"finish__design__instance__count__class:macro": 1,
                                    "finish__design__instance__area__class:macro": 9.0}), CELLS)
        with self.assertRaises(flow_cells.CountError):
            flow_cells.table(self.work)

    def test_garbled_inputs_fail(self):
        self.write(METRICS, CELLS, count=7)
        with self.assertRaises(flow_cells.CountError):
            flow_cells.table(self.work)
        self.write({key: value for key, value in METRICS.items() if "fill" not in key}, CELLS)
        with self.assertRaises(flow_cells.CountError):
            flow_cells.table(self.work)
        put(os.path.join(self.work, "logs", flow_cells.DESIGN, "6_report.json"), "{ cut")
        with self.assertRaises(flow_cells.CountError):
            flow_cells.table(self.work)

    def test_missing_inputs_fail(self):
        os.remove(os.path.join(self.work, "results", flow_cells.DESIGN, "6_final.def"))
        with self.assertRaises(flow_cells.CountError):
            flow_cells.table(self.work)
        os.remove(os.path.join(self.work, "stamp.txt"))
        with self.assertRaises(flow_cells.run_stamp.StampError):
            flow_cells.table(self.work)

    def test_rewrite(self):
        sheet = os.path.join(self.work, "sheet.md")
        put(sheet, f"Flow.\n\n{flow_cells.BEGIN}\n165 cells\n{flow_cells.END}\n")
        flow_cells.rewrite(sheet, ["new"])
        with open(sheet) as stream:
            self.assertEqual(stream.read(), f"Flow.\n\n{flow_cells.BEGIN}\nnew\n{flow_cells.END}\n")
        put(sheet, "no markers\n")
        with self.assertRaises(flow_cells.CountError):
            flow_cells.rewrite(sheet, ["new"])


if __name__ == "__main__":
    unittest.main()
