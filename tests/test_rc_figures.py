import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "rc_figures.py")

CAPACITANCE = """\
ac tt: outp_v=0.78464, outn_v=0.78734, alpha_mag_900=2.9553, gain_min_db=19.078, gain_900_db=19.291, s11_max_db=-9.1747, balance_db=0.28568, balance_deg=7.3134
rails tt: vdd_v=1.8
row core_gain, met on the schematic: 19.07831 dB (at least 14) at tt
Not a sign-off. Schematic of bias; runs in build/rc/figures_c/spec
"""
RESISTIVE = """\
ac tt: outp_v=0.70117, outn_v=0.84244, alpha_mag_900=1.7617, gain_min_db=13.225, gain_900_db=13.572, s11_max_db=-9.1611, balance_db=3.0335, balance_deg=7.3145
rails tt: vdd_v=1.8
row core_gain, missed on the schematic: 13.22548 dB (at least 14) at tt
Not a sign-off. Schematic of bias; runs in build/rc/figures_rc/spec
"""


class FigureTable(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.folder = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def write_run(self, name, log, status, raw="rails_worst_last.txt"):
        run = os.path.join(self.folder, name)
        os.makedirs(os.path.join(run, "spec", "rails", "tt"))
        if raw:
            shutil.copy(os.path.join(CASES, raw), os.path.join(run, "spec", "rails", "tt", "rails_op.raw"))
        with open(run + ".log", "w") as f:
            f.write(log)
        with open(run + ".status", "w") as f:
            f.write(f"{status}\n")
        return run

    def run_script(self, capacitance, resistive):
        table = os.path.join(self.folder, "rc_figures.txt")
        done = subprocess.run(
            [sys.executable, SCRIPT, capacitance, resistive, table, "--benches", "ac rails",
             "--corners", "tt", "--command", "make rc-figures"],
            capture_output=True, text=True)
        with open(table) as f:
            return done, f.read()

    def test_both_runs_whole(self):
        done, text = self.run_script(self.write_run("c", CAPACITANCE, 0, raw=None), self.write_run("rc", RESISTIVE, 1))
        self.assertEqual(done.returncode, 0, text)
        self.assertTrue(text.startswith("# make rc-figures, "))
        self.assertIn("Sign-off stays on the capacitance-only extraction.", text.splitlines()[0])
        self.assertRegex(text, r"ac\.gain_min_db +tt +19\.078 +13\.225 +-5\.853\n")
        self.assertRegex(text, r"tt +2\.5000 +xdut\.xcore\.vss__label20xn10002 +4\.0000 +xdut\.xcore\.vdd__label7xt40\n")
        self.assertNotIn("FAILED", text)
        self.assertTrue(text.endswith("failures: 0\n"))

    def test_failed_run_and_missing_figure(self):
        broken = RESISTIVE.replace("gain_900_db=13.572, ", "").replace(
            "rails tt: vdd_v=1.8", "rails tt: ngspice error: singular matrix; see rails/tt/run.log")
        done, text = self.run_script(self.write_run("c", CAPACITANCE, 0, raw=None),
                                     self.write_run("rc", broken, 1, raw=None))
        self.assertEqual(done.returncode, 1)
        self.assertRegex(text, r"ac\.gain_900_db +tt +19\.291 +FAILED +FAILED\n")
        self.assertIn("FAILED rails at tt", text)
        self.assertIn("tt       FAILED: cannot read", text)
        self.assertTrue(text.endswith("failures: 4\n"))

    def test_unexplained_exit_fails(self):
        done, text = self.run_script(self.write_run("c", CAPACITANCE, 1, raw=None),
                                     self.write_run("rc", RESISTIVE.replace("Not a sign-off.", "Traceback"), 1))
        self.assertEqual(done.returncode, 1)
        self.assertIn("FAILED capacitance only: signoff sim exited 1 with no missed row or failed run", text)
        self.assertIn("FAILED resistive: signoff sim did not finish", text)


if __name__ == "__main__":
    unittest.main()
