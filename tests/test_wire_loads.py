# ==================================================================================================
# test_wire_loads.py  Known answers for the wire-load rule
# ==================================================================================================
import os
import re
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import wire_loads  # noqa: E402

BEGIN, END = wire_loads.BEGIN, wire_loads.END
CELL = f"""* cell
.subckt cell vdd vss a b
xm1 n a vss vss sg13_lv_nmos w=1u l=1u
xm2 n a vdd vdd sg13_lv_pmos w=1u
+ l=1u $ n: xm1, xm2, xr1; a: port, xm1, xm2
xr1 n b vss rhigh w=1u l=5u
xm3 c b vss vss sg13_lv_nmos w=1u l=1u
{BEGIN}
cw_n n vss 1f
{END}
.ends cell
"""


def capacitors(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^cw_\S+\s+(\S+)\s+vss\s+(\S+)f", text)}


class Rule(unittest.TestCase):
    def test_known_answer(self):
        loads = capacitors(wire_loads.leaf_text(CELL, "cell"))
        segment = 0.173072 * 31.8
        self.assertAlmostEqual(loads["a"], 2 * segment, delta=0.01)
        self.assertAlmostEqual(loads["n"], 2 * segment, delta=0.01)
        self.assertAlmostEqual(loads["b"], 2 * segment, delta=0.01)
        self.assertNotIn("c", loads)
        self.assertNotIn("vdd", loads)
        self.assertNotIn("vss", loads)

    def test_generated_lines_are_not_counted_again(self):
        once = wire_loads.leaf_text(CELL, "cell")
        self.assertEqual(wire_loads.leaf_text(once, "cell"), once)

    def test_more_pins_more_load(self):
        wider = CELL.replace("xm3 c b", "xm4 n b vss vss sg13_lv_nmos w=1u l=1u\nxm3 c b")
        loads = capacitors(wire_loads.leaf_text(wider, "cell"))
        self.assertAlmostEqual(loads["n"] / loads["a"], 1.5, places=2)
        self.assertAlmostEqual(loads["b"] / loads["a"], 1.5, places=2)

    def test_top_splits_analog_and_logic_nets(self):
        top = f""".subckt gurmic_afe vdd vss en car outp
xbias vdd vss en ib gurmic_bias
xtia vdd vss ib outp gurmic_tia
xaon vdd vss en car gurmic_aon
{BEGIN}
{END}
.ends gurmic_afe
"""
        text, wires = wire_loads.top_texts(top)
        self.assertIn(".subckt gurmic_afe_wires vss en outp ib", wires)
        self.assertEqual(set(capacitors(wires)), {"en", "ib", "outp"})
        self.assertAlmostEqual(capacitors(wires)["en"] / capacitors(wires)["ib"], 2, places=2)
        self.assertEqual(set(capacitors(text)), {"car"})
        self.assertIn("xwires vss en outp ib gurmic_afe_wires", text)


    def test_each_subcircuit_gets_its_own_block(self):
        inner = CELL.replace(".subckt cell", ".subckt inner").replace(".ends cell", ".ends inner")
        outer = f""".subckt outer vdd vss a b
xi vdd vss a m inner
xr m b vss rhigh w=1u l=5u
{BEGIN}
{END}
.ends outer
"""
        text = wire_loads.leaf_text(wire_loads.leaf_text(inner + outer, "inner"), "outer")
        inner_text, outer_text = text.split(".ends inner")
        self.assertEqual(set(capacitors(inner_text)), {"a", "b", "n"})
        self.assertEqual(set(capacitors(outer_text)), {"a", "b", "m"})
        self.assertAlmostEqual(capacitors(outer_text)["m"], 0.173072 * 31.8, delta=0.01)


class Broken(unittest.TestCase):
    def test_missing_or_misplaced_markers_fail(self):
        cases = {
            "no block": CELL.replace(BEGIN + "\n", "").replace(END + "\n", ""),
            "no end": CELL.replace(END + "\n", ""),
            "two blocks": CELL.replace(".ends cell", f"{BEGIN}\n{END}\n.ends cell"),
            "outside": CELL.replace(f"{BEGIN}\ncw_n n vss 1f\n{END}\n.ends cell", f".ends cell\n{BEGIN}\n{END}"),
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(wire_loads.WireError):
                wire_loads.leaf_text(text, "cell")

    def test_block_of_another_subcircuit_is_not_taken(self):
        other = f".subckt other vdd vss a\nxm1 a a vss vss sg13_lv_nmos w=1u l=1u\n{BEGIN}\n{END}\n.ends other\n"
        bare = CELL.replace(f"{BEGIN}\ncw_n n vss 1f\n{END}\n", "")
        with self.assertRaises(wire_loads.WireError):
            wire_loads.leaf_text(other + bare, "cell")

    def test_unknown_element_or_subcircuit_fails(self):
        with self.assertRaises(wire_loads.WireError):
            wire_loads.leaf_text(CELL.replace("xr1", "qr1"), "cell")
        with self.assertRaises(wire_loads.WireError):
            wire_loads.leaf_text(CELL, "other")
        with self.assertRaises(wire_loads.WireError):
            wire_loads.leaf_text(CELL.replace(".ends cell", ""), "cell")


class Project(unittest.TestCase):
    # nets that a block bench wires in place of the top's own
    ALIASES = {"g3": {"gtrim3"}, "g2": {"gtrim2"}, "g1": {"gtrim1"}, "g0": {"gtrim0"},
               "cmp": {"lq", "q"}, "outp": {"inp"}, "outn": {"inn"}, "lclk": {"clk"},
               "ib_s1": {"o1"}, "ib_s2": {"o2"}, "ib_s3": {"o3"}, "ib_cm": {"o4"}, "ib_dac": {"o5"},
               "ib_ref": {"o6"}, "vss": {"0"}, "dem": {"run"}}
    # block benches hold the demodulator straight on run, as the top does in RUN
    TIES = {"0", "vdd"}

    def test_cells_follow_the_rule(self):
        self.assertEqual(wire_loads.stale(wire_loads.generated()), [])

    def test_benches_wire_each_port_to_its_net(self):
        path = os.path.join(wire_loads.ROOT, "cells", "gurmic_afe_wires.sp")
        with open(path) as stream:
            ports, _ = wire_loads.subcircuit(stream.read(), wire_loads.WIRES)
        benches = os.path.join(wire_loads.ROOT, "benches")
        found = 0
        for name in sorted(os.listdir(benches)):
            if not name.endswith((".sp", ".inc")):
                continue
            with open(os.path.join(benches, name)) as stream:
                lines = wire_loads.logical_lines(stream.read())
            for line in lines:
                words = line.split()
                if words[-1] != wire_loads.WIRES:
                    continue
                found += 1
                nodes = [w.lower() for w in words[1:-1]]
                self.assertEqual(len(nodes), len(ports), name)
                for port, node in zip(ports, nodes):
                    with self.subTest(bench=name, port=port):
                        self.assertIn(node, {port} | self.ALIASES.get(port, set()) | self.TIES)
        self.assertGreaterEqual(found, 9)


if __name__ == "__main__":
    unittest.main()
