# ==================================================================================================
# test_netlist_spice.py  Known answers for flow/netlist_spice.py
# ==================================================================================================
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "flow", "netlist_spice.py")
CASE = os.path.join(HERE, "cases", "two_cells.v")
ROUTED = os.path.join(HERE, "cases", "routed_cells.v")
SPEF = os.path.join(HERE, "cases", "routed_cells.spef")
KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_antennanp A VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
"""


def run(netlist, kit=KIT, ports=None, spef=None):
    folder = tempfile.mkdtemp()
    kit_path = os.path.join(folder, "kit.spice")
    with open(kit_path, "w") as stream:
        stream.write(kit)
    command = [sys.executable, SCRIPT, netlist, kit_path, "vddl"]
    if ports is not None:
        command += ["--ports", ports]
    if spef is not None:
        command += ["--spef", spef]
    return subprocess.run(command, capture_output=True, text=True)


def read(path):
    with open(path) as stream:
        return stream.read()


def write(text):
    path = os.path.join(tempfile.mkdtemp(), "netlist.v")
    with open(path, "w") as stream:
        stream.write(text)
    return path


class NetlistSpice(unittest.TestCase):
    # ---- synthesised netlist ---------------------------------------------------------------------
    def test_pin_order_buses_and_alias(self):
        done = run(CASE)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.strip().split("\n")
        self.assertIn(".subckt pair a1 a0 y vddl vss", lines)
        self.assertIn("x1 n1 a1 a0 vddl vss sg13g2_nand2_1", lines)  # kit order: Y A B VDD VSS
        self.assertIn("x2 y n1 vddl vss sg13g2_inv_1", lines)         # m joined to the port y

    def test_two_ports_joined_fail(self):
        path = write("module p(a, y);\n input a;\n output y;\n assign y = a;\n"
                     " sg13g2_inv_1 _1_ (.A(a), .Y(y));\nendmodule\n")
        done = run(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("joins two ports", done.stderr)

    def test_unknown_cell_fails(self):
        done = run(CASE, kit=".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("sg13g2_nand2_1 is not in", done.stderr)

    def test_garbled_netlist_fails(self):
        self.assertNotEqual(run(write("this is not verilog\n")).returncode, 0)

    # ---- routed netlist --------------------------------------------------------------------------
    def test_routed_cells(self):
        done = run(ROUTED, ports="a q y")
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.strip().split("\n")
        self.assertIn(".subckt routed a q1 q0 y vddl vss", lines)
        self.assertIn("x1 q0 a vddl vss sg13g2_buf_1", lines)         # net1 joined to q[0]
        self.assertIn("x2 q1 vddl vss sg13g2_tiehi", lines)
        self.assertIn("x3 y q0 q1 vddl vss sg13g2_nand2_1", lines)    # escaped \r[0] joined to y
        self.assertIn("x4 q0 vddl vss sg13g2_antennanp", lines)
        self.assertIn("x5 vddl vss sg13g2_fill_2", lines)
        self.assertEqual(len([line for line in lines if line.startswith("x")]), 5)

    def test_declared_order_without_ports(self):
        done = run(ROUTED)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn(".subckt routed y a q1 q0 vddl vss", done.stdout)

    def test_ports_not_the_modules_fail(self):
        for ports in ("a q", "a q y y", "a q y z", "a q1 q0 y"):
            done = run(ROUTED, ports=ports)
            self.assertNotEqual(done.returncode, 0, ports)
            self.assertIn("is not the module's ports", done.stderr)

    def test_pin_not_in_kit_fails(self):
        path = write("module p(a, y);\n input a;\n output y;\n"
                     " sg13g2_inv_1 _1_ (.A(a), .Z(y));\nendmodule\n")
        done = run(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("pin Z is not in the kit's subcircuit", done.stderr)

    # ---- Wire capacitance ----
    def test_spef_caps(self):
        done = run(ROUTED, ports="a q y", spef=SPEF)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.strip().split("\n")
        self.assertIn("cw1 a vss 1.2f", lines)
        self.assertIn("cw2 q0 vss 2.1f", lines)    # net1 joined to q[0]
        self.assertIn("cw3 y vss 0.5f", lines)     # escaped r\[0\] joined to y
        self.assertEqual(lines[-1], ".ends routed")

    def test_spef_in_femtofarads(self):
        text = read(SPEF).replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*D_NET *1 0.0012", "*D_NET *1 1.2")
        done = run(ROUTED, spef=write(text))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("cw1 a vss 1.2f", done.stdout)

    def test_spef_faults_fail(self):
        text = read(SPEF)
        cases = {
            "not in": text.replace("*3 r\\[0\\]", "*3 other"),
            "before *C_UNIT": text.replace("*C_UNIT 1 PF\n", ""),
            "unit": text.replace("*C_UNIT 1 PF", "*C_UNIT 1 KF"),
            "given twice": text.replace("*D_NET *3 0.0005", "*D_NET *2 0.0005"),
            "total capacitance": text.replace("*D_NET *2 0.0021", "*D_NET *2 lots"),
        }
        for message, broken in cases.items():
            done = run(ROUTED, spef=write(broken))
            self.assertNotEqual(done.returncode, 0, message)
            self.assertIn(message, done.stderr)


if __name__ == "__main__":
    unittest.main()
