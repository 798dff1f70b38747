import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402


def grid(start_hz, stop_hz, per_decade=40):
    points = []
    k = 0
    while True:
        f = start_hz * 10 ** (k / per_decade)
        if f > stop_hz:
            return points
        points.append(f)
        k += 1


class Difference(unittest.TestCase):
    def test_flat_offset(self):
        freqs = grid(1e6, 20e9)
        schematic = [(f, 20.0) for f in freqs]
        model = [(f, 20.3) for f in freqs]
        self.assertAlmostEqual(bench.largest_difference(model, schematic), 0.3, places=9)

    def test_worst_at_either_end(self):
        freqs = grid(1e6, 20e9)
        schematic = [(f, 20.0) for f in freqs]
        rising = [(f, 20.0 + 0.4 * (f - 400e6) / 560e6 if 400e6 <= f <= 960e6 else 20.0)
                  for f in freqs]
        falling = [(f, 20.0 - 0.4 * (960e6 - f) / 560e6 if 400e6 <= f <= 960e6 else 20.0)
                   for f in freqs]
        self.assertGreater(bench.largest_difference(rising, schematic), 0.35)
        self.assertGreater(bench.largest_difference(falling, schematic), 0.35)
        self.assertGreater(bench.largest_difference(schematic, rising), 0.35)

    def test_outside_band_ignored(self):
        freqs = grid(1e6, 20e9)
        schematic = [(f, 20.0) for f in freqs]
        model = [(f, 25.0 if f < 300e6 or f > 1.2e9 else 20.1) for f in freqs]
        self.assertAlmostEqual(bench.largest_difference(model, schematic), 0.1, places=9)

    def test_band_edges_interpolated(self):
        points = [(300e6, 10.0), (3e9, 20.0)]
        expected = 10.0 + 10.0 * math.log(400e6 / 300e6) / math.log(10)
        self.assertAlmostEqual(bench.interpolate(points, 400e6), expected, places=9)

    def test_curve_too_short_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.largest_difference([(500e6, 1.0), (600e6, 1.0)], [(500e6, 1.0), (600e6, 1.0)])


class Inputs(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.tmp.cleanup()

    def write(self, name, text):
        path = os.path.join(self.tmp.name, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_figures_and_missing(self):
        found = bench.figures("gm1 = 2.5e-02\nnoise here\nk2 = 0.85\n")
        self.assertEqual(found, {"gm1": 0.025, "k2": 0.85})
        with self.assertRaises(bench.BenchError):
            bench.need(found, ["gm1", "gm2"], "blocks")

    def test_not_a_number_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.need({"k2": float("nan")}, ["k2"], "blocks")

    def test_garbled_curve_fails(self):
        path = self.write("curve.txt", "frequency gain\nnot numbers here\n")
        with self.assertRaises(bench.BenchError):
            bench.curve(path)

    def test_wake_table(self):
        path = self.write("wake.svh", '`WAKE_CORNER("tt", 0.6, 0.9)\n`WAKE_CORNER("ss_cold", 0.8, 0.7)\n')
        self.assertEqual(bench.wake_delay(path, "ss_cold"), (0.8, 0.7))
        with self.assertRaises(bench.BenchError):
            bench.wake_delay(path, "nokit")
        with self.assertRaises(bench.BenchError):
            bench.wake_delay(os.path.join(self.tmp.name, "none.svh"), "tt")


class Model(unittest.TestCase):
    """The model's equations against values worked by hand."""

    PARAMETERS = dict(GM1=0.02, GMB1=0.0, GDS1=0.0, GM2=0.04, GM3B=0.0, GM4B=0.0,
                      K2=1.0, AK3=0.0, K4=0.0, FHP2=1.0, FHP3=1.0, FHP4=1.0,
                      G1=0.01, C1=0.01 / (2 * math.pi * 1e9), G2=0.02, C2=0.0,
                      NOISE_M1=0.25, NOISE_M5=0.25, NOISE_M2=0.25, NOISE_M3=0.25, NOISE_M4=0.0,
                      NOISE_INVERTER=0.0, NOISE_SENSE=0.0, NOISE_REST=0.0,
                      SUPPLY_1MHZ_DB=-30.0, SUPPLY_10MHZ_DB=-20.0,
                      IDD_OFF_UA=0.5, IDD_SETTLE_MA=6.0, IDD_CHARGE_MA=7.0, IDD_READY_MA=6.5,
                      WAKE0_US=0.5, WAKE15_US=1.1)

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        with open(os.path.join(cls.tmp.name, "params.svh"), "w") as f:
            for name, value in cls.PARAMETERS.items():
                f.write(f"localparam real {name} = {value!r};\n")
        binary = os.path.join(cls.tmp.name, "model.vvp")
        subprocess.run(["iverilog", "-g2012", "-I", cls.tmp.name, "-o", binary,
                        os.path.join(ROOT, "model", "model_tb.sv"),
                        os.path.join(ROOT, "model", "cusp_model.sv")],
                       check=True, capture_output=True)
        done = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
        cls.figures = bench.figures(done.stdout)
        cls.curve = [(float(f), float(g)) for _, f, g in
                     (l.split() for l in done.stdout.splitlines() if l.startswith("gain "))]

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def test_paths_add(self):
        # both paths give 2 at low frequency; a swapped sign would cancel them
        self.assertAlmostEqual(bench.interpolate(self.curve, 10e6), 20 * math.log10(4.0), places=3)

    def test_output_pole(self):
        # the cg path falls by 1 / (1 + j) at 1 GHz
        expected = 20 * math.log10(abs(2 / (1 + 1j) + 2))
        self.assertAlmostEqual(bench.interpolate(self.curve, 1e9), expected, places=2)

    def test_noise_factor(self):
        self.assertAlmostEqual(self.figures["nf_db"], 10 * math.log10(2.0), places=3)

    def test_supply_worst(self):
        self.assertAlmostEqual(self.figures["psrr_db"], self.figures["gain_900_db"] + 20.0, places=3)

    def test_states(self):
        self.assertAlmostEqual(self.figures["idd_off_ua"], 0.5, places=3)
        self.assertAlmostEqual(self.figures["idd_charge_ma"], 7.0, places=3)
        self.assertAlmostEqual(self.figures["idd_settle_ma"], 6.0, places=3)
        self.assertAlmostEqual(self.figures["idd_ready_ma"], 6.5, places=3)

    def test_wake_delay(self):
        self.assertAlmostEqual(self.figures["wake0_us"], 0.5, places=2)
        self.assertAlmostEqual(self.figures["wake15_us"], 1.1, places=2)


if __name__ == "__main__":
    unittest.main()
