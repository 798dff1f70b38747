import os
import re
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POLY_OHM_PER_SQUARE = 48.0
LIMIT = 0.05

# rf devices: (circuit file, instance, operating-point name printed by tests/rf_gm.sp)
RF_DEVICES = [
    ("cg_stage", "xm1", "xcg.xm1.msky130_fd_pr__nfet_01v8"),
    ("cg_stage", "xm5", "xcg.xm5.msky130_fd_pr__nfet_01v8"),
    ("cs_stage", "xm2a", "xcs.xm2a.msky130_fd_pr__nfet_01v8"),
    ("cs_stage", "xm2b", "xcs.xm2b.msky130_fd_pr__nfet_01v8"),
    ("loads", "xm3a", "xloads.xm3a.msky130_fd_pr__pfet_01v8"),
    ("loads", "xm3b", "xloads.xm3b.msky130_fd_pr__pfet_01v8"),
    ("loads", "xm3c", "xloads.xm3c.msky130_fd_pr__pfet_01v8"),
    ("loads", "xm4a", "xloads.xm4a.msky130_fd_pr__pfet_01v8"),
    ("loads", "xm4b1", "xloads.xm4b1.msky130_fd_pr__pfet_01v8"),
    ("loads", "xm4b2", "xloads.xm4b2.msky130_fd_pr__pfet_01v8"),
    ("ff_inv", "xmn", "xinv.xmn.msky130_fd_pr__nfet_01v8_lvt"),
    ("ff_inv", "xmp", "xinv.xmp.msky130_fd_pr__pfet_01v8_lvt"),
    ("ff_inv", "xmd", "xinv.xmd.msky130_fd_pr__nfet_01v8_lvt"),
]


def gate_resistance(w, l, nf):
    """Distributed gate of nf fingers, each contacted at both ends."""
    return POLY_OHM_PER_SQUARE * (w / nf) / (12 * l * nf)


def device_size(block, instance):
    with open(os.path.join(ROOT, "circuits", block + ".spice")) as f:
        for line in f:
            words = line.split()
            if words and words[0] == instance:
                size = dict(word.split("=", 1) for word in words if "=" in word)
                return float(size["w"]), float(size["l"]), int(size.get("nf", 1))
    raise LookupError(f"{instance} not found in circuits/{block}.spice")


def operating_gm():
    done = subprocess.run(["ngspice", "-b", "rf_gm.sp"], cwd=os.path.join(ROOT, "tests"),
                          capture_output=True, text=True, timeout=300)
    values = {}
    for match in re.finditer(r"^@m\.xdut\.xcore\.(\S+)\[gm\] = (\S+)$", done.stdout, re.M):
        values[match[1]] = float(match[2])
    return values


class Formula(unittest.TestCase):
    def test_known_device(self):
        # 300 um at 0.15 um in 120 fingers of 2.5 um: 48 * 2.5 / (12 * 0.15 * 120)
        self.assertAlmostEqual(gate_resistance(300, 0.15, 120), 0.5556, places=3)

    def test_fewer_fingers_is_worse(self):
        self.assertAlmostEqual(gate_resistance(300, 0.15, 30) / gate_resistance(300, 0.15, 120), 16)

    def test_missing_device_fails(self):
        with self.assertRaises(LookupError):
            device_size("loads", "xm9")


class RfDevices(unittest.TestCase):
    def test_gate_resistance_times_gm(self):
        gm = operating_gm()
        for block, instance, name in RF_DEVICES:
            with self.subTest(device=instance):
                self.assertIn(name, gm, "no operating point printed")
                product = gate_resistance(*device_size(block, instance)) * gm[name]
                self.assertLessEqual(product, LIMIT)


if __name__ == "__main__":
    unittest.main()
