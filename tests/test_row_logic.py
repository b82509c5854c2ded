# ---------------------------------------------------------------------------
# test_row_logic.py: fired-once count of the row benches' logic
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import rowcheck  # noqa: E402

SOURCES = ("rtl/seq.sv", "rtl/gray_cnt.sv", "rtl/col_latch.sv", "rtl/clock_gate.sv",
           "rtl/readout.sv", "rtl/reaslope_logic.sv", "benches/logic/row_logic.sv",
           "tests/cases/row_logic_tb.sv")


class RowLogicTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            program = os.path.join(folder, "tb")
            subprocess.run(["iverilog", "-g2012", "-o", program]
                           + [os.path.join(ROOT, s) for s in SOURCES],
                           check=True, capture_output=True)
            run = subprocess.run(["vvp", "-n", program], check=True,
                                 capture_output=True, text=True, timeout=120)
        cls.rises = {}
        for line in run.stdout.splitlines():
            match = rowcheck.CODE_LINE.match(line.strip())
            if match:
                cls.rises[int(match.group(2))] = int(match.group(5))

    def test_every_column_printed(self):
        self.assertEqual(sorted(self.rises), list(range(8)))

    def test_rise_through_unknown_counts_once(self):
        self.assertEqual(self.rises[0], 1)

    def test_two_clean_rises_count_two(self):
        self.assertEqual(self.rises[1], 2)

    def test_glitch_to_unknown_not_counted(self):
        self.assertEqual(self.rises[2], 0)

    def test_clean_rise_counts_once(self):
        self.assertEqual(self.rises[3], 1)

    def test_rise_before_the_ramp_not_counted(self):
        self.assertEqual(self.rises[4], 1)

    def test_silent_columns(self):
        self.assertEqual([self.rises[c] for c in (5, 6, 7)], [0, 0, 0])


if __name__ == "__main__":
    unittest.main()
