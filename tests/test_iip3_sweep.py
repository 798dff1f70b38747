import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "iip3_sweep.py")

IIP3 = """\
iip3 tt gain_lo=0.0 pin_dbm=-50.0: phasor_cos=-3.6e-10..-2.7e-14, pin_dbm=-50, fundamental_db=-41, product_db=-106, iip3_dbm=-17.5
iip3 tt gain_lo=0.0 pin_dbm=-40.0: phasor_cos=-1.1e-09..-1.5e-13, pin_dbm=-40, fundamental_db=-31, product_db=-105, iip3_dbm=-3
iip3 tt gain_lo=0.0 pin_dbm=-30.0: phasor_cos=-3.6e-09..-4.6e-12, pin_dbm=-30, fundamental_db=-21, product_db=-74, iip3_dbm=-3.5
iip3 tt gain_lo=1.0 pin_dbm=-50.0: phasor_cos=-3.6e-11..-2.7e-15, pin_dbm=-50, fundamental_db=-53, product_db=-145, iip3_dbm=-4
iip3 tt gain_lo=1.0 pin_dbm=-40.0: phasor_cos=-1.1e-10..-1.5e-14, pin_dbm=-40, fundamental_db=-43, product_db=-115, iip3_dbm=-4
iip3 tt gain_lo=1.0 pin_dbm=-30.0: phasor_cos=-3.6e-10..-4.6e-13, pin_dbm=-30, fundamental_db=-33, product_db=-85, iip3_dbm=-4
row iip3, met on the schematic: -4 dBm (at least -15) at tt gain_lo=1.0 pin_dbm=-40.0; 4 values from -4 to -3
Not a sign-off. Schematic of core, bias; runs in build/iip3/iip3/spec
"""
COMPRESS = """\
compress tt gain_lo=0.0 pin_dbm=-10.0: small_dc=-5.7e-10, pin_dbm=-10, small_db=13.3, large_db=13.1, compression_db=0.2
compress tt gain_lo=0.0 pin_dbm=-5.0: small_dc=-5.7e-10, pin_dbm=-5, small_db=13.3, large_db=10.9, compression_db=2.4
compress tt gain_lo=0.0 pin_dbm=0.0: small_dc=-5.7e-10, pin_dbm=3.68e-06, small_db=13.3, large_db=6.9, compression_db=6.4
compress tt gain_lo=1.0 pin_dbm=-10.0: small_dc=-8.4e-11, pin_dbm=-10, small_db=0.9, large_db=1.2, compression_db=-0.3
compress tt gain_lo=1.0 pin_dbm=-5.0: small_dc=-8.4e-11, pin_dbm=-5, small_db=0.9, large_db=1.3, compression_db=-0.4
compress tt gain_lo=1.0 pin_dbm=0.0: small_dc=-8.4e-11, pin_dbm=3.68e-06, small_db=0.9, large_db=-0.7, compression_db=1.6
Not a sign-off. Schematic of core, bias; runs in build/iip3/compress/spec
"""


class SweepFigures(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.folder = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def write_sweep(self, name, log, status):
        sweep = os.path.join(self.folder, name)
        if log is not None:
            with open(sweep + ".log", "w") as f:
                f.write(log)
        with open(sweep + ".status", "w") as f:
            f.write(f"{status}\n")
        return sweep

    def run_script(self, iip3, compress):
        table = os.path.join(self.folder, "iip3_sweep.txt")
        done = subprocess.run(
            [sys.executable, SCRIPT, iip3, compress, table, "--modes", "0,1", "--iip3-powers=-50,-40,-30",
             "--compress-powers=-10,-5,0", "--command", "make iip3"],
            capture_output=True, text=True)
        with open(table) as f:
            return done, f.read()

    def test_both_modes_whole(self):
        done, text = self.run_script(self.write_sweep("iip3", IIP3, 0), self.write_sweep("compress", COMPRESS, 0))
        self.assertEqual(done.returncode, 0, text)
        self.assertTrue(text.startswith("# make iip3, "))
        self.assertIn("iip3 tt gain_lo=1.0 pin_dbm=-30.0: phasor_cos=", text)
        self.assertIn("gain_lo=0: iip3_dbm=-3.25, slopes 1 and 3 fitted over pin_dbm -40 to -30 "
                      "(product slope there 3.10)", text)
        self.assertIn("gain_lo=1: iip3_dbm=-4.00, slopes 1 and 3 fitted over pin_dbm -50 to -30 "
                      "(product slope there 3.00)", text)
        self.assertIn("gain_lo=0: p1db_dbm=-8.18, between pin_dbm -10 (0.2 dB) and -5 (2.4 dB)", text)
        self.assertIn("gain_lo=1: p1db_dbm=-1.50, between pin_dbm -5 (-0.4 dB) and 0 (1.6 dB)", text)
        self.assertNotIn("FAILED", text)
        self.assertTrue(text.endswith("failures: 0\n"))

    def test_failed_and_missing_runs(self):
        broken = IIP3.replace(
            "iip3 tt gain_lo=1.0 pin_dbm=-30.0: phasor_cos=-3.6e-10..-4.6e-13, pin_dbm=-30, fundamental_db=-33, "
            "product_db=-85, iip3_dbm=-4",
            "iip3 tt gain_lo=1.0 pin_dbm=-30.0: ngspice error: timestep too small; see iip3/run.log")
        missing = "\n".join(line for line in COMPRESS.splitlines() if "gain_lo=0.0 pin_dbm=-5.0" not in line) + "\n"
        done, text = self.run_script(self.write_sweep("iip3", broken, 1), self.write_sweep("compress", missing, 0))
        self.assertEqual(done.returncode, 1)
        self.assertIn("FAILED gain_lo=1 iip3: iip3 tt gain_lo=1.0 pin_dbm=-30.0: ngspice error", text)
        self.assertIn("compress gain_lo=0 pin_dbm=-5: no result", text)
        self.assertIn("FAILED gain_lo=0 p1db: no result for compress at gain_lo=0 pin_dbm=-5", text)
        self.assertIn("gain_lo=0: iip3_dbm=-3.25", text)
        self.assertTrue(text.endswith("failures: 2\n"))

    def test_garbled_figure_and_short_sweeps_fail(self):
        garbled = COMPRESS.replace("compression_db=0.2", "compression_db=0.2O").replace(
            "compression_db=1.6", "compression_db=0.6")
        # a product at the floor throughout has no intercept
        flat = IIP3.replace("product_db=-115", "product_db=-144").replace("product_db=-85", "product_db=-146")
        done, text = self.run_script(self.write_sweep("iip3", flat, 0), self.write_sweep("compress", garbled, 0))
        self.assertEqual(done.returncode, 1)
        self.assertIn("FAILED gain_lo=0 p1db: compress tt gain_lo=0.0 pin_dbm=-10.0: ", text)
        self.assertIn("FAILED gain_lo=1 iip3: no two neighbouring powers whose product rises by 3 dB a dB", text)
        self.assertIn("FAILED gain_lo=1 p1db: compression stays below 1 dB up to 0 dBm", text)
        self.assertTrue(text.endswith("failures: 3\n"))

    def test_unfinished_sweep_fails(self):
        done, text = self.run_script(self.write_sweep("iip3", IIP3.replace("Not a sign-off.", "Traceback"), 1),
                                     self.write_sweep("compress", None, 0))
        self.assertEqual(done.returncode, 1)
        self.assertIn("FAILED iip3: signoff sim did not finish", text)
        self.assertIn("FAILED iip3: signoff sim exited 1 with no missed row or failed run to explain it", text)
        self.assertIn("FAILED compress: cannot read", text)
        self.assertIn("FAILED gain_lo=0 p1db: no result for compress at gain_lo=0 pin_dbm=-10", text)


if __name__ == "__main__":
    unittest.main()
