import os
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_fix.awk")


def run(text):
    return subprocess.run(["awk", "-f", SCRIPT], input=text, capture_output=True, text=True)


class MergeFix(unittest.TestCase):
    def test_node_total_spread_over_fingers(self):
        line = "X30 VDD G OUTN VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=78.8 ps=543.04 w=2.5 l=0.15 M=74\n"
        out = run(line)
        self.assertEqual(out.returncode, 0)
        words = dict(w.split("=") for w in out.stdout.split() if "=" in w)
        self.assertAlmostEqual(float(words["as"]), 78.8 / 74, places=4)
        self.assertAlmostEqual(float(words["ps"]), 543.04 / 74, places=3)
        self.assertEqual(words["ad"], "0")
        self.assertEqual(words["mult"], "74")

    def test_finger_junctions_kept(self):
        line = "X26 SB4 G OUTN VDD sky130_fd_pr__pfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15 M=74\n"
        words = dict(w.split("=") for w in run(line).stdout.split() if "=" in w)
        self.assertEqual(words["ad"], "0.4125")
        self.assertEqual(words["ps"], "2.83")
        self.assertEqual(words["mult"], "74")

    def test_unmerged_and_other_lines_untouched(self):
        text = "X6 CMO D VDD VDD sky130_fd_pr__pfet_01v8 ad=8.34 pd=54.48 as=231.938 ps=1506.46 w=4 l=0.15\nC1 OUTN VSS 97f\n"
        self.assertEqual(run(text).stdout, text)

    def test_merged_line_without_width_fails(self):
        out = run("X1 A B C D sky130_fd_pr__nfet_01v8 ad=5 M=0\n")
        self.assertNotEqual(out.returncode, 0)


if __name__ == "__main__":
    unittest.main()
