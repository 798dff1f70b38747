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

    def test_low_gain_figures(self):
        high = {figure: 1.0 for _, figure, _ in bench.PARAMETERS}
        low = {figure: 2.0 for _, figure, _ in bench.LOW_GAIN_PARAMETERS}
        values = bench.parameters(high, low)
        self.assertEqual(values["GM1"], 1.0)
        self.assertEqual(values["GM1_LO"], 2.0)
        self.assertAlmostEqual(values["G12_LO"], 2e-3, places=12)
        del low["g12_ms"]
        with self.assertRaisesRegex(bench.BenchError, "low gain printed no g12_ms"):
            bench.parameters(high, low)
        low["g12_ms"] = float("nan")
        with self.assertRaises(bench.BenchError):
            bench.parameters(high, low)

    def test_gain_mode_of_deck(self):
        source = self.write("source.sp", "title\n.include $ROOT/circuits/lna.spice\n.param gain_lo=0\n.end\n")
        bench.deck(source, "header.spice", "/cells.spice", self.tmp.name, "low.sp", 1)
        with open(os.path.join(self.tmp.name, "low.sp")) as f:
            lines = f.read().splitlines()
        self.assertEqual(lines, ["title", ".include header.spice", ".include /cells.spice",
                                 ".param gain_lo=1", ".end"])
        for text in ("title\n.end\n", "title\n.param gain_lo=0\n.param gain_lo=1\n.end\n"):
            with self.assertRaises(bench.BenchError):
                bench.deck(self.write("bad.sp", text), "header.spice", "/cells.spice",
                           self.tmp.name, "bad_out.sp", 1)

    def test_header_with_gain_mode_fails(self):
        bench.free_of_gain_mode(self.write("plain.spice", ".param vdd=1.8\n"))
        with self.assertRaises(bench.BenchError):
            bench.free_of_gain_mode(self.write("moded.spice", ".param vdd=1.8\n.param gain_lo=1.0\n"))

    def test_wake_table(self):
        path = self.write("wake.svh", '`WAKE_CORNER("tt", 0.6, 0.9)\n`WAKE_CORNER("ss_cold", 0.8, 0.7)\n')
        self.assertEqual(bench.wake_delay(path, "ss_cold"), (0.8, 0.7))
        with self.assertRaises(bench.BenchError):
            bench.wake_delay(path, "nokit")
        with self.assertRaises(bench.BenchError):
            bench.wake_delay(os.path.join(self.tmp.name, "none.svh"), "tt")


def compile_model(folder, parameters):
    """The model bench's testbench with these parameters, compiled in folder."""
    with open(os.path.join(folder, "params.svh"), "w") as f:
        for name, value in parameters.items():
            f.write(f"localparam real {name} = {value};\n")
    binary = os.path.join(folder, "model.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary,
                           os.path.join(ROOT, "model", "model_tb.sv"),
                           os.path.join(ROOT, "model", "cusp_model.sv")],
                          capture_output=True, text=True)
    return done, binary


class Model(unittest.TestCase):
    """The model's equations against values worked by hand."""

    W900 = 2 * math.pi * 900e6

    PARAMETERS = dict(GM1=0.02, GMB1=0.0, GDS1=0.0, GM2=0.04, GM3B=0.0, GM4B=0.0,
                      K2=1.0, AK3=0.0, K4=0.0, FHP2=1.0, FHP3=1.0, FHP4=1.0,
                      G1=0.01, C1=0.01 / (2 * math.pi * 1e9), G2=0.02, C2=0.0,
                      NOISE_M1=0.25, NOISE_M5=0.25, NOISE_M2=0.25, NOISE_M3=0.0, NOISE_M4=0.0,
                      NOISE_INVERTER=0.0, NOISE_SENSE=0.0, NOISE_STEP=0.25, NOISE_REST=0.0,
                      SUPPLY_1MHZ_DB=-30.0, SUPPLY_10MHZ_DB=-20.0,
                      IDD_OFF_UA=0.5, IDD_SETTLE_MA=6.0, IDD_CHARGE_MA=7.0, IDD_READY_MA=6.5,
                      WAKE0_US=0.5, WAKE15_US=1.1,
                      # drives i1 = 0.025 (1 - 0.2) = 0.02 and i2 = 0.01 at 1 MHz; the boosted
                      # gate's corner at 900 MHz adds 0.005 + j 0.005 to i1 there
                      GM1_LO=0.025, GMB1_LO=0.0, GDS1_LO=0.0, GM2_LO=0.01, GM3B_LO=0.01,
                      GM4B_LO=0.0, K1_LO=0.2, K2_LO=1.0, AK3_LO=1.0, K4_LO=0.0,
                      FHP2_LO=1.0, FHP3_LO=900e6, FHP4_LO=1.0,
                      # unequal couplings, so that a swapped Y12 and Y21 shows, and unequal
                      # susceptances, j 0.01 and j 0.005 at 900 MHz, so that a swapped sign shows
                      G11_LO=0.03, C11_LO=0.01 / W900, G12_LO=-0.01, C12_LO=0.0,
                      G21_LO=-0.005, C21_LO=0.0, G22_LO=0.02, C22_LO=0.005 / W900,
                      NOISE_M1_LO=0.5, NOISE_M5_LO=0.0, NOISE_M2_LO=0.5, NOISE_M3_LO=0.0,
                      NOISE_M4_LO=0.0, NOISE_INVERTER_LO=0.0, NOISE_SENSE_LO=0.0,
                      NOISE_STEP_LO=1.5, NOISE_REST_LO=0.5,
                      SUPPLY_1MHZ_LO_DB=-35.0, SUPPLY_10MHZ_LO_DB=-40.0,
                      IDD_OFF_LO_UA=0.4, IDD_SETTLE_LO_MA=3.5, IDD_CHARGE_LO_MA=4.5,
                      IDD_READY_LO_MA=4.0)

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        compiled, binary = compile_model(cls.tmp.name, cls.PARAMETERS)
        if compiled.returncode != 0:
            raise RuntimeError(f"the model did not compile:\n{compiled.stdout}{compiled.stderr}")
        done = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
        cls.figures = bench.figures(done.stdout)
        cls.curve = [(float(f), float(g)) for _, f, g in
                     (l.split() for l in done.stdout.splitlines() if l.startswith("gain "))]
        cls.curve_lo = [(float(f), float(g)) for _, f, g in
                        (l.split() for l in done.stdout.splitlines() if l.startswith("gain_lo "))]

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

    def test_coupled_outputs(self):
        # (i1 (Y22 + Y21) + i2 (Y11 + Y12)) / (Y11 Y22 - Y12 Y21) = 0.0005 / 0.00055; a sign
        # swapped on i2 gives 0.0001 / 0.00055, Y12 and Y21 swapped 0.00045 / 0.00055
        self.assertAlmostEqual(bench.interpolate(self.curve_lo, 1e6), 20 * math.log10(10 / 11), places=3)

    def test_coupled_outputs_at_900mhz(self):
        # solved as the node equations, not as the model's closed form
        p = self.PARAMETERS
        y = [[complex(p["G11_LO"], self.W900 * p["C11_LO"]), complex(p["G12_LO"], self.W900 * p["C12_LO"])],
             [complex(p["G21_LO"], self.W900 * p["C21_LO"]), complex(p["G22_LO"], self.W900 * p["C22_LO"])]]
        i1, i2 = 0.025 + 0.005j, 0.01
        det = y[0][0] * y[1][1] - y[0][1] * y[1][0]
        vp = (i1 * y[1][1] - y[0][1] * -i2) / det
        vn = (y[0][0] * -i2 - y[1][0] * i1) / det
        expected = 20 * math.log10(abs(vp - vn))
        # (0.00055 + j 0.0003) / (0.0005 + j 0.00035)
        self.assertAlmostEqual(expected, 10 * math.log10(3.925 / 3.725), places=9)
        self.assertAlmostEqual(self.figures["gain_lo_900_db"], expected, places=3)

    def test_low_gain_noise_and_supply(self):
        self.assertAlmostEqual(self.figures["nf_lo_db"], 10 * math.log10(4.0), places=3)
        self.assertAlmostEqual(self.figures["supply_1mhz_lo_db"], -35.0, places=3)
        self.assertAlmostEqual(self.figures["psrr_lo_db"], self.figures["gain_lo_900_db"] + 35.0, places=3)

    def test_low_gain_states(self):
        self.assertAlmostEqual(self.figures["idd_off_lo_ua"], 0.4, places=3)
        self.assertAlmostEqual(self.figures["idd_sync_lo_ma"], 3.5, places=3)
        self.assertAlmostEqual(self.figures["idd_charge_lo_ma"], 4.5, places=3)
        self.assertAlmostEqual(self.figures["idd_settle_lo_ma"], 3.5, places=3)
        self.assertAlmostEqual(self.figures["idd_ready_lo_ma"], 4.0, places=3)

    def test_missing_parameter_fails(self):
        for missing in ("G12_LO", "K1_LO"):
            with self.subTest(missing=missing), tempfile.TemporaryDirectory() as folder:
                parameters = {k: v for k, v in self.PARAMETERS.items() if k != missing}
                compiled, _ = compile_model(folder, parameters)
                self.assertNotEqual(compiled.returncode, 0)

    def test_garbled_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            compiled, _ = compile_model(folder, dict(self.PARAMETERS, C21_LO="0.0 +"))
            self.assertNotEqual(compiled.returncode, 0)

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
