# ==================================================================================================
# test_bbnoise_post.py  Known answers for the baseband noise estimate
# ==================================================================================================
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import bbnoise_post  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "bbnoise_post.py")
PARTS = """frequency = 1.0000000000e+03
onoise_spectrum = 1.0e-06
onoise_n.xlpf.xr0a.nr1 = 3.0e-07
onoise_n.xlpf.xr0a.nr1_body thermal noise = 3.0e-07
onoise_n.xlpf.xm1a.nsg13_lv_nmos = 4.0e-07
onoise_n.xlpf.xm1a.nsg13_lv_nmos_flicker = 3.9e-07
onoise_r.xlpf.xc0_01.r1 = 0.0
onoise_r.xlpf.xc0_01.r1_thermal = 0.0
onoise_n.xdemod.xs1n.nsg13_lv_nmos = 1.2e-07
onoise_n.xdemod.xs1n.nsg13_lv_nmos_idid = 1.2e-07
onoise_n.xtia.xm1.nsg13_lv_nmos = 9.0e-07
onoise_n.xtia.xm1.nsg13_lv_nmos_idid = 9.0e-07
"""


def harmonics_text(noise=2e-7):
    return "".join(f"frequency = {k * 200e3:.6e}\nonoise_spectrum = {noise:.6e}\n" for k in range(1, 32, 2))


def write(test, name, text, folder):
    with open(os.path.join(folder, name), "w") as stream:
        stream.write(text)


class Figures(unittest.TestCase):
    def test_flat_tia_noise_folds_to_nearly_itself(self):
        # sum over odd k of 8/(pi^2 k^2) tends to 1; k up to 31 holds 98.7 % of it
        spectrum = bbnoise_post.harmonics(bbnoise_post.read_pairs_text(harmonics_text()))
        result = bbnoise_post.figures(2e6, 4.0, spectrum, {"res": 0, "ota": 0, "sw": 0}, 1.2)
        folded = math.sqrt(sum(8 / (math.pi ** 2 * k ** 2) for k in range(1, 32, 2))) * 2e-7
        self.assertAlmostEqual(result["tia_fold_nv"], folded * 1e9, places=6)
        self.assertAlmostEqual(result["tia_zf"], folded / (4 * 2e6 * 1.2 * 200e3) * 1e21, places=6)
        self.assertAlmostEqual(result["tia_zf"], 103.5, delta=0.5)
        self.assertAlmostEqual(result["sens_mv_ff"], 7.68, places=6)

    def test_filter_share_is_referred_through_its_gain(self):
        spectrum = {k: 0.0 for k in range(1, 32, 2)}
        shares = {"res": (4 * 1e-7) ** 2, "ota": 0.0, "sw": 0.0}
        result = bbnoise_post.figures(2e6, 4.0, spectrum, shares, 1.2)
        self.assertAlmostEqual(result["res_zf"], 1e-7 / 1.92e12 * 1e21, places=6)
        self.assertAlmostEqual(result["cn_zf"], result["res_zf"], places=9)

    def test_shares_by_block_and_device(self):
        totals = bbnoise_post.device_totals(bbnoise_post.read_pairs_text(PARTS))
        self.assertNotIn("spectrum", totals)
        shares = bbnoise_post.filter_shares(totals)
        self.assertAlmostEqual(shares["res"], 9e-14, places=20)
        self.assertAlmostEqual(shares["ota"], 16e-14, places=20)
        self.assertAlmostEqual(shares["sw"], 1.44e-14, places=20)


class Fails(unittest.TestCase):
    def run_with(self, **changes):
        folder = tempfile.mkdtemp()
        self.addCleanup(lambda: subprocess.run(["rm", "-rf", folder]))
        files = {"bbnoise_tz.txt": "mag(v(outp) - v(outn)) = 2.0e6\n",
                 "bbnoise_gain.txt": "mag(v(bbp) - v(bbn))/mag(v(outp) - v(outn)) = 4.0\n",
                 "bbnoise_tia.txt": harmonics_text(), "bbnoise_parts.txt": PARTS}
        files.update(changes)
        for name, text in files.items():
            if text is not None:
                write(self, name, text, folder)
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
        return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)

    def test_whole_run(self):
        done = self.run_with()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("cn_zf = ", done.stdout)

    def test_missing_file(self):
        for name in ("bbnoise_tz.txt", "bbnoise_gain.txt", "bbnoise_tia.txt", "bbnoise_parts.txt"):
            with self.subTest(name=name):
                self.assertNotEqual(self.run_with(**{name: None}).returncode, 0)

    def test_garbled(self):
        cases = {"bbnoise_tz.txt": "mag = lots\n", "bbnoise_gain.txt": "",
                 "bbnoise_tia.txt": harmonics_text().replace("2.000000e+05", "4.000000e+05", 1),
                 "bbnoise_parts.txt": "onoise_spectrum = 1e-6\n"}
        for name, text in cases.items():
            with self.subTest(name=name):
                self.assertNotEqual(self.run_with(**{name: text}).returncode, 0)

    def test_a_harmonic_short(self):
        text = "".join(harmonics_text().splitlines(keepends=True)[:-2])
        self.assertNotEqual(self.run_with(**{"bbnoise_tia.txt": text}).returncode, 0)


if __name__ == "__main__":
    unittest.main()
