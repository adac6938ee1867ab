"""Known answers for flow/netlist_spice.py on a made-up two-cell netlist."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "flow", "netlist_spice.py")
CASE = os.path.join(HERE, "cases", "two_cells.v")
KIT = ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n.subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n"


def run(netlist, kit=KIT):
    folder = tempfile.mkdtemp()
    kit_path = os.path.join(folder, "kit.spice")
    with open(kit_path, "w") as stream:
        stream.write(kit)
    return subprocess.run([sys.executable, SCRIPT, netlist, kit_path, "vddl"], capture_output=True, text=True)


class NetlistSpice(unittest.TestCase):
    def test_pin_order_buses_and_alias(self):
        done = run(CASE)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.strip().split("\n")
        self.assertIn(".subckt pair a1 a0 y vddl vss", lines)
        self.assertIn("x1 n1 a1 a0 vddl vss sg13g2_nand2_1", lines)  # kit order: Y A B VDD VSS
        self.assertIn("x2 y n1 vddl vss sg13g2_inv_1", lines)         # m joined to the port y

    def test_two_ports_joined_fail(self):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "ports.v")
        with open(path, "w") as stream:
            stream.write("module p(a, y);\n input a;\n output y;\n assign y = a;\n"
                         " sg13g2_inv_1 _1_ (.A(a), .Y(y));\nendmodule\n")
        done = run(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("joins two ports", done.stderr)

    def test_unknown_cell_fails(self):
        done = run(CASE, kit=".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("sg13g2_nand2_1 is not in", done.stderr)

    def test_garbled_netlist_fails(self):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "bad.v")
        with open(path, "w") as stream:
            stream.write("this is not verilog\n")
        self.assertNotEqual(run(path).returncode, 0)


if __name__ == "__main__":
    unittest.main()
