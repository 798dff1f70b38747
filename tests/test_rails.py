import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "rails.py")
VALUE = re.compile(r"^(\w+) = (\S+)$")


def read_drop(raw):
    done = subprocess.run([sys.executable, SCRIPT, raw], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return done, values


class SupplyDrop(unittest.TestCase):
    def check_known(self, case):
        done, values = read_drop(os.path.join(CASES, case))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(values["vss_rise_mv"], 2.5, places=4)
        self.assertAlmostEqual(values["vdd_fall_mv"], 4.0, places=4)
        self.assertIn("vss_rise_node: xdut.xcore.vss__label20xn10002 of 2 VSS sub-nodes", done.stdout)
        self.assertIn("vdd_fall_node: xdut.xcore.vdd__label7xt40 of 3 VDD sub-nodes", done.stdout)

    def test_worst_last(self):
        self.check_known("rails_worst_last.txt")

    def test_worst_first(self):
        self.check_known("rails_worst_first.txt")

    def check_fails(self, case, message):
        done, values = read_drop(os.path.join(CASES, case))
        self.assertEqual(done.returncode, 1)
        self.assertEqual(values, {})
        self.assertIn(message, done.stderr)

    def test_garbled_value_fails(self):
        self.check_fails("rails_garbled.txt", "'1.7975OOOOOOOOOOOe+00' of xdut.xcore.vdd__label7xn1046 is not a number")

    def test_truncated_file_fails(self):
        self.check_fails("rails_truncated.txt", "5 values for 10 variables")

    def test_cut_inside_last_number_fails(self):
        with open(os.path.join(CASES, "rails_worst_last.txt")) as f:
            text = f.read().rstrip("\n")[:-6]
        with tempfile.TemporaryDirectory() as folder:
            raw = os.path.join(folder, "cut.txt")
            with open(raw, "w") as f:
                f.write(text)
            done, values = read_drop(raw)
        self.assertEqual(done.returncode, 1)
        self.assertIn("truncated", done.stderr)

    def test_missing_file_fails(self):
        self.check_fails("rails_absent.txt", "cannot read")

    def test_no_supply_sub_nodes_fails(self):
        self.check_fails("rails_no_supply.txt", "no VSS and VDD sub-node of xdut.xcore")


class RailsDeck(unittest.TestCase):
    def run_deck(self, **params):
        """Run benches/rails.sp on the stand-in core and read the raw file that it writes."""
        with open(os.path.join(ROOT, "benches", "rails.sp")) as f:
            lines = f.read().splitlines()
        with open(os.path.join(CASES, "rails_standin.spice")) as f:
            circuit = f.read()
        for name, value in params.items():
            circuit = re.sub(rf"\b{name}=\S+", f"{name}={value}", circuit)
        body = [line for line in lines[1:] if not re.match(r"\.include \$ROOT/circuits/", line)]
        deck = [lines[0], ".temp 27", ".param vdd=1.8", circuit] + body
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.sp"), "w") as f:
                f.write("\n".join(deck).replace("$ROOT", ROOT) + "\n")
            env = dict(os.environ, SPICE_USERINIT_DIR=folder)
            spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                   capture_output=True, text=True, timeout=600)
            self.assertRegex(spice.stdout, r"(?m)^vdd_v = 1\.80*e\+00$")
            return read_drop(os.path.join(folder, "rails_op.raw"))

    def test_resistor_chain(self):
        for rvdd, rvss in ((1, 0.25), (0.1, 2)):
            done, values = self.run_deck(standin_rvdd=rvdd, standin_rvss=rvss)
            self.assertEqual(done.returncode, 0, done.stderr)
            current = 1.8 / (1000 + 2 * rvdd + 2 * rvss)
            self.assertAlmostEqual(values["vss_rise_mv"], 1000 * 2 * rvss * current, delta=1e-3)
            self.assertAlmostEqual(values["vdd_fall_mv"], 1000 * 2 * rvdd * current, delta=1e-3)
            self.assertIn("xdut.xcore.vss__label2xn2 of 2 VSS sub-nodes", done.stdout)
            self.assertIn("xdut.xcore.vdd__label1xn2 of 2 VDD sub-nodes", done.stdout)


if __name__ == "__main__":
    unittest.main()
