# ==================================================================================================
# test_run_stamp.py  Known answers for the record of a run's commit, date and command
# ==================================================================================================
import datetime
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import run_stamp  # noqa: E402

NOW = datetime.datetime(2026, 12, 23, 9, 5, tzinfo=datetime.timezone.utc)


def fake_git(status):
    def answer(*words):
        return "1d41d9a\n" if words[0] == "rev-parse" else status
    return answer


class Stamp(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(lambda: subprocess.run(["rm", "-rf", self.folder]))

    def write(self, text):
        with open(os.path.join(self.folder, run_stamp.NAME), "w") as stream:
            stream.write(text)

    def test_clean_tree(self):
        with mock.patch.object(run_stamp, "git", fake_git("")):
            run_stamp.write(self.folder, "make curves", NOW)
        stamp = run_stamp.read(self.folder)
        self.assertEqual((stamp["commit"], stamp["tree"], stamp["date"], stamp["day"], stamp["command"]),
                         ("1d41d9a", "clean", "2026-12-23 09:05 UTC", "2026-12-23", "make curves"))
        self.assertEqual(run_stamp.words(stamp), "`make curves` at commit 1d41d9a (clean tree) on 2026-12-23")

    def test_dirty_tree(self):
        with mock.patch.object(run_stamp, "git", fake_git(" M doc/curves.py\n?? build.log\n")):
            run_stamp.write(self.folder, "make crossings CROSS_BENCHES=op", NOW)
        stamp = run_stamp.read(self.folder)
        self.assertEqual(stamp["tree"], "dirty, 2 changed")
        self.assertIn("(uncommitted changes)", run_stamp.words(stamp))

    def test_this_checkout(self):
        run_stamp.write(self.folder, "make model-stats")
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=HERE)
        self.assertEqual(run_stamp.read(self.folder)["commit"], head.stdout.strip())

    def test_outside_a_repository_fails(self):
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            with mock.patch.dict(os.environ, {"GIT_CEILING_DIRECTORIES": os.path.dirname(self.folder)}):
                with self.assertRaises(run_stamp.StampError):
                    run_stamp.write(self.folder, "make curves")
        finally:
            os.chdir(here)

    def test_missing_fails(self):
        with self.assertRaises(run_stamp.StampError):
            run_stamp.read(self.folder)

    def test_garbled_fails(self):
        good = "commit = 1d41d9a\ntree = clean\ndate = 2026-12-23 09:05 UTC\ncommand = make curves\n"
        for text in ("", good.replace("1d41d9a", "HEAD"), good.replace("clean", "tidy"),
                     good.replace("2026-12-23 09:05", "yesterday"), good.replace("command = make curves\n", ""),
                     good + "commit = 2e6aa7f\n", good.replace("tree = ", "tree: "), "\x00\x01"):
            with self.subTest(text=text):
                self.write(text)
                with self.assertRaises(run_stamp.StampError):
                    run_stamp.read(self.folder)


if __name__ == "__main__":
    unittest.main()
