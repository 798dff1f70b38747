import math
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
KIT_LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
VALUE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)")


def run_bench(bench, standin, **params):
    """Run a bench deck unchanged but for its circuit, which the stand-in replaces."""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as f:
        lines = f.read().splitlines()
    with open(os.path.join(CASES, standin)) as f:
        circuit = f.read()
    for name, value in params.items():
        circuit, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", circuit)
        if count != 1:
            raise ValueError(f"{standin} has no parameter {name}")
    body = [line for line in lines[1:]
            if not re.match(r"\.include \$ROOT/(circuits|build)/", line)]
    deck = [lines[0], f".lib {KIT_LIB} tt", ".temp 27", ".param vdd=1.8", circuit] + body
    text = "\n".join(deck).replace("$ROOT", ROOT) + "\n"
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset num_threads=1\n")
        with open(os.path.join(folder, "run.sp"), "w") as f:
            f.write(text)
        env = dict(os.environ, SPICE_USERINIT_DIR=folder)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=600)
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def two_pole_margin(gain, pole1, pole2):
    """Phase margin in degrees of gain / ((1 + s/p1)(1 + s/p2)), found by bisection."""
    def magnitude(f):
        return gain / math.hypot(1, f / pole1) / math.hypot(1, f / pole2)
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


class LoopGain(unittest.TestCase):
    def test_known_margins(self):
        values = run_bench("loops", "loops_standin.spice")
        self.assertAlmostEqual(values["cm_pm_deg"], two_pole_margin(300, 20e3, 20e6), delta=1.0)
        self.assertAlmostEqual(values["inv_pm_deg"], two_pole_margin(10, 1e6, 5e6), delta=1.0)

    def test_other_margin(self):
        values = run_bench("loops", "loops_standin.spice", cm_gain=3000, cm_pole2=5e6)
        self.assertAlmostEqual(values["cm_pm_deg"], two_pole_margin(3000, 20e3, 5e6), delta=1.0)

    def test_loop_below_unity_gives_no_margin(self):
        values = run_bench("loops", "loops_standin.spice", cm_gain=0.5)
        self.assertNotIn("cm_pm_deg", values)

    def test_inverter_loop_below_unity_prints_its_peak_alone(self):
        values = run_bench("loops", "loops_standin.spice", inv_gain=0.5)
        self.assertAlmostEqual(values["inv_peak_db"], 20 * math.log10(0.5), delta=0.1)
        self.assertNotIn("inv_pm_deg", values)
        self.assertAlmostEqual(values["cm_pm_deg"], two_pole_margin(300, 20e3, 20e6), delta=1.0)


class ToneGain(unittest.TestCase):
    def test_known_gains(self):
        for gain in (5, 10):
            values = run_bench("func", "func_standin.spice", standin_gain=gain)
            self.assertAlmostEqual(values["gain_db"], 20 * math.log10(gain), delta=0.05)
            self.assertAlmostEqual(values["ready_us"], 0.8005, delta=0.002)


class Intercept(unittest.TestCase):
    def test_known_cubic(self):
        for cubic in (-1000, -4000):
            # two tones of 10 mV at the pin: extrapolated from the levels they give
            amplitude = 0.01
            fundamental = abs(10 * amplitude + 9 / 4 * cubic * amplitude ** 3)
            product = abs(3 / 4 * cubic * amplitude ** 3)
            expected = -30 + 10 * math.log10(fundamental / product)
            values = run_bench("iip3", "iip3_standin.spice", standin_cubic=cubic)
            self.assertAlmostEqual(values["pin_dbm"], -30, delta=0.05)
            self.assertAlmostEqual(values["iip3_dbm"], expected, delta=0.2)


class Settling(unittest.TestCase):
    def test_exponential_approach(self):
        for tau in (200e-9, 400e-9):
            values = run_bench("wake", "wake_standin.spice", standin_tau=tau)
            # 0.4 V decaying into a band of 2 % of 0.8 V
            self.assertAlmostEqual(values["cm_settle_us"], 1e6 * tau * math.log(0.4 / 0.016), delta=0.01)
            self.assertAlmostEqual(values["inv_settle_us"], 0.1 * math.log(50), delta=0.01)
            self.assertAlmostEqual(values["ready_us"], 0.8005, delta=0.002)

    def test_settling_to_the_wrong_value_never_settles(self):
        # passes through the band on its way to 0.75 V, 6 % low
        values = run_bench("wake", "wake_standin.spice", standin_end=0.75)
        self.assertGreater(values["cm_settle_us"], 2.0)


class GainStep(unittest.TestCase):
    # a gain of 10 falling to 2.5 comes within 0.5 dB of it after ln(7.5 / 0.148) time constants,
    # and the five-period window reads it about 2.8 ns late
    def test_gain_settles_last(self):
        values = run_bench("step", "step_standin.spice")
        self.assertAlmostEqual(values["step_hi_db"], 20, delta=0.05)
        self.assertAlmostEqual(values["step_lo_db"], 20 * math.log10(2.5), delta=0.05)
        expected = 20e-3 * math.log(7.5 / (7.5 - (10 - 2.5 * 10 ** (0.5 / 20)))) + 2.8e-3
        self.assertAlmostEqual(values["step_settle_us"], expected, delta=0.002)

    def test_common_mode_settles_last(self):
        # 0.05 V decaying into a band of 2 % of 0.75 V
        values = run_bench("step", "step_standin.spice", standin_cm_tau=100e-9)
        self.assertAlmostEqual(values["step_settle_us"], 0.1 * math.log(0.05 / 0.015) + 2.8e-3, delta=0.002)

    def test_drift_at_the_end_never_settles(self):
        # 600 ns still moves at the end of each 1.2 us hold
        values = run_bench("step", "step_standin.spice", standin_cm_tau=600e-9)
        self.assertAlmostEqual(values["step_settle_us"], 1.2, delta=0.001)


class Compression(unittest.TestCase):
    def test_known_cubic(self):
        # -10 dBm gives 0.1 V at the terminated pin, -40 dBm 3.16 mV
        for cubic in (-100, -200, 100):
            values = run_bench("compress", "iip3_standin.spice", standin_cubic=cubic)
            small = 10 + 0.75 * cubic * 0.00316 ** 2
            large = 10 + 0.75 * cubic * 0.1 ** 2
            self.assertAlmostEqual(values["pin_dbm"], -10, delta=0.01)
            self.assertAlmostEqual(values["compression_db"], 20 * math.log10(small / large), delta=0.02)


class NoiseFigure(unittest.TestCase):
    def test_resistive_terminations(self):
        excess = 300.15 / 290
        for termination, share in ((50, 1.0), (100, 0.5)):
            values = run_bench("noise", "noise_standin.spice", standin_termination=termination)
            self.assertAlmostEqual(values["nf_db"], 10 * math.log10(1 + excess * share), delta=0.02)


class OutputBalance(unittest.TestCase):
    def expected(self, ratio, taup, taun):
        worst_db = worst_deg = 0.0
        for k in range(2001):
            w = 2 * math.pi * (400e6 + k * 560e6 / 2000)
            db = 20 * math.log10(ratio) + 10 * math.log10((1 + (w * taun) ** 2) / (1 + (w * taup) ** 2))
            deg = math.degrees(math.atan(w * taun) - math.atan(w * taup))
            worst_db, worst_deg = max(worst_db, abs(db)), max(worst_deg, abs(deg))
        return worst_db, worst_deg

    def test_both_orders(self):
        # outp larger and slower, then outn larger and slower
        for ratio, taup, taun in ((1.2, 80e-12, 40e-12), (1 / 1.2, 40e-12, 80e-12), (1.05, 40e-12, 40e-12)):
            values = run_bench("ac", "ac_standin.spice", standin_ratio=ratio,
                               standin_taup=taup, standin_taun=taun)
            worst_db, worst_deg = self.expected(ratio, taup, taun)
            self.assertAlmostEqual(values["balance_db"], worst_db, delta=0.02)
            self.assertAlmostEqual(values["balance_deg"], worst_deg, delta=0.1)


class SupplyInBand(unittest.TestCase):
    def expected(self, gain, corner, kind):
        worst = -1e9
        for k in range(2001):
            x = (400e6 + k * 560e6 / 2000) / corner
            shape = x / math.hypot(1, x) if kind else 1 / math.hypot(1, x)
            worst = max(worst, 20 * math.log10(gain * shape))
        return worst

    def test_worst_at_either_band_edge(self):
        # a low-pass is worst at 400 MHz, a high-pass at 960 MHz
        for gain, corner, kind in ((0.5, 500e6, 0), (0.2, 2e9, 1), (0.05, 2e9, 0)):
            values = run_bench("psrr", "psrr_standin.spice", standin_gain=gain,
                               standin_corner=corner, standin_kind=kind)
            self.assertAlmostEqual(values["supply_band_db"], self.expected(gain, corner, kind), delta=0.05)
            self.assertAlmostEqual(values["gain_900_db"], 20 * math.log10(10), delta=0.01)


if __name__ == "__main__":
    unittest.main()
