# ==================================================================================================
# test_flow_report.py  Known answers for flow/flow_report.py
# ==================================================================================================
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "flow", "flow_report.py")
# Corner reports and metric files of one flow run of gurmic_ctrl, trimmed to the fields read.
CASE = os.path.join(HERE, "cases", "flow_run")
RUN = os.path.join("ihp-sg13g2", "gurmic_ctrl", "base")


def run(work):
    done = subprocess.run([sys.executable, SCRIPT, work], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


def copy_case():
    work = os.path.join(tempfile.mkdtemp(), "flow")
    shutil.copytree(CASE, work)
    return work


def report_path(work, name):
    return os.path.join(work, "reports", RUN, name)


def log_path(work, name):
    return os.path.join(work, "logs", RUN, name)


def replace(path, old, new):
    with open(path) as stream:
        text = stream.read()
    assert old in text, f"{old!r} not in {path}"
    with open(path, "w") as stream:
        stream.write(text.replace(old, new))


def set_metric(work, name, key, value):
    path = log_path(work, name)
    with open(path) as stream:
        metrics = json.load(stream)
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    with open(path, "w") as stream:
        json.dump(metrics, stream)


class FlowReport(unittest.TestCase):
    # ---- known answers ---------------------------------------------------------------------------
    def test_known_answer(self):
        done, figures = run(CASE)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures["router_violations"], 0)
        self.assertEqual(figures["electrical_violations"], 0)
        self.assertAlmostEqual(figures["setup_slack_slow_ns"], 247.2166, places=4)
        self.assertAlmostEqual(figures["setup_slack_fast_ns"], 247.5764, places=4)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.3469, places=4)
        self.assertAlmostEqual(figures["hold_slack_fast_ns"], 0.1152, places=4)
        self.assertAlmostEqual(figures["setup_slack_ns"], 247.2166, places=4)  # slow is the worse
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.1152, places=4)     # fast is the worse

    def test_electrical_count(self):
        work = copy_case()
        set_metric(work, "6_report.json", "finish__timing__drv__max_slew", 2)
        set_metric(work, "6_report.json", "finish__timing__drv__max_fanout", 3)
        done, figures = run(work)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures["electrical_violations"], 5)

    def test_router_count(self):
        work = copy_case()
        set_metric(work, "5_2_route.json", "detailedroute__route__drc_errors", 7)
        done, figures = run(work)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures["router_violations"], 7)

    # ---- worst of the corners, both orders -------------------------------------------------------
    def test_worst_corner_swapped(self):
        work = copy_case()
        replace(report_path(work, "6_hold_slow.rpt"), "0.3469   slack (MET)", "0.0400   slack (MET)")
        replace(report_path(work, "6_setup_fast.rpt"), "247.5764   slack (MET)", "246.0000   slack (MET)")
        set_metric(work, "6_report.json", "finish__timing__hold__ws", 0.04)
        set_metric(work, "6_report.json", "finish__timing__setup__ws", 246.0)
        done, figures = run(work)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.04, places=4)
        self.assertAlmostEqual(figures["setup_slack_ns"], 246.0, places=4)

    def test_negative_slack_keeps_its_sign(self):
        work = copy_case()
        replace(report_path(work, "6_hold_fast.rpt"), "0.1152   slack (MET)", "-0.0500   slack (VIOLATED)")
        set_metric(work, "6_report.json", "finish__timing__hold__ws", -0.05)
        done, figures = run(work)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.05, places=4)

    # ---- missing or garbled input ----------------------------------------------------------------
    def assertFails(self, work, text):
        done, _ = run(work)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn(text, done.stderr)

    def test_missing_report_fails(self):
        work = copy_case()
        os.remove(report_path(work, "6_setup_fast.rpt"))
        self.assertFails(work, "6_setup_fast.rpt")

    def test_missing_electrical_field_fails(self):
        work = copy_case()
        set_metric(work, "6_report.json", "finish__timing__drv__max_cap", None)
        self.assertFails(work, "no field finish__timing__drv__max_cap")

    def test_missing_route_field_fails(self):
        work = copy_case()
        set_metric(work, "5_2_route.json", "detailedroute__route__drc_errors", None)
        self.assertFails(work, "no field detailedroute__route__drc_errors")

    def test_garbled_json_fails(self):
        work = copy_case()
        with open(log_path(work, "6_report.json"), "w") as stream:
            stream.write("{ finish__timing")
        self.assertFails(work, "not JSON")

    def test_unread_line_fails(self):
        work = copy_case()
        replace(report_path(work, "6_hold_slow.rpt"), "data arrival time", "data arrival time\nWarning: odd")
        self.assertFails(work, "line not read")

    def test_sign_against_met_fails(self):
        work = copy_case()
        replace(report_path(work, "6_hold_fast.rpt"), "0.1152   slack (MET)", "-0.1152   slack (MET)")
        self.assertFails(work, "marked MET")

    def test_wrong_corner_fails(self):
        work = copy_case()
        replace(report_path(work, "6_setup_fast.rpt"), "Corner: fast", "Corner: slow")
        self.assertFails(work, "expected fast")

    def test_empty_report_fails(self):
        work = copy_case()
        open(report_path(work, "6_setup_slow.rpt"), "w").close()
        self.assertFails(work, "no slack")

    def test_disagreement_with_finish_metric_fails(self):
        work = copy_case()
        set_metric(work, "6_report.json", "finish__timing__hold__ws", 0.2304)
        self.assertFails(work, "finish__timing__hold__ws")


if __name__ == "__main__":
    unittest.main()
