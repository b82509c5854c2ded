# ---------------------------------------------------------------------------
# test_extracted.py: tests of the mult step on extracted cells
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import extracted  # noqa: E402


def convert(name, cell="made_up"):
    return extracted.with_mult((CASES / name).read_text(), cell)


class WithMult(unittest.TestCase):
    def setUp(self):
        self.lines = convert("extracted_cell.spice").splitlines()

    def test_subckt_line(self):
        self.assertEqual(self.lines[1], ".subckt made_up A B VSS mult=1")
        self.assertEqual(self.lines[2], ".param n_unit = {mult}")

    def test_devices(self):
        self.assertEqual(self.lines[3], "X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 "
                         "as=0.12 ps=1.42 w=0.42 l=0.15 mult={n_unit} m={n_unit}")
        self.assertEqual(self.lines[4], "X1 A VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4 "
                         "mult={n_unit} m={n_unit}")

    def test_continuation_joined(self):
        self.assertEqual(self.lines[5], "X2 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=4.9 "
                         "as=0.45 ps=2.45 w=2 l=0.5 mult={n_unit} m={n_unit}")

    def test_capacitors_scaled_by_count(self):
        self.assertEqual(self.lines[6], "Cw0 A B 3.24e-17 m={n_unit}")
        self.assertEqual(self.lines[7], "Cw1 A VSS 1.5f m={n_unit}")

    def test_resistor(self):
        self.assertEqual(self.lines[8], "Rsubstrate VSS 0 1m m={n_unit}")

    def test_every_line_accounted(self):
        self.assertEqual(self.lines[0], "* made_up, extracted by Magic")
        self.assertEqual(self.lines[9], ".ends made_up")
        self.assertEqual(len(self.lines), 10)

    def test_count_once_per_device(self):
        text = "\n".join(self.lines)
        self.assertEqual(text.count(" m={n_unit}"), 6)
        self.assertEqual(text.count("mult={n_unit}"), 3)


class Refused(unittest.TestCase):
    def test_no_subckt(self):
        with self.assertRaises(extracted.NetlistError):
            convert("extracted_no_subckt.spice")

    def test_unknown_line(self):
        with self.assertRaisesRegex(extracted.NetlistError, "unknown line"):
            convert("extracted_unknown_line.spice")

    def test_already_counted(self):
        with self.assertRaisesRegex(extracted.NetlistError, "already counted"):
            convert("extracted_counted.spice")

    def test_no_ends(self):
        with self.assertRaisesRegex(extracted.NetlistError, "no .ends"):
            convert("extracted_no_ends.spice")

    def test_other_cell(self):
        with self.assertRaisesRegex(extracted.NetlistError, "unexpected .subckt"):
            convert("extracted_cell.spice", cell="col_cmp")

    def test_empty(self):
        with self.assertRaises(extracted.NetlistError):
            extracted.with_mult("", "made_up")


class Main(unittest.TestCase):
    def run_main(self, path):
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "cells.toml"
            config.write_text('[library]\ncells = ["made_up"]\n')
            stderr = io.StringIO()
            with mock.patch.dict(os.environ, {"PATH": path}), contextlib.redirect_stderr(stderr):
                cwd = os.getcwd()
                os.chdir(folder)
                try:
                    status = extracted.main(["extracted.py", str(config)])
                finally:
                    os.chdir(cwd)
            return status, stderr.getvalue()

    def test_missing_signoff_fails(self):
        with tempfile.TemporaryDirectory() as empty:
            status, message = self.run_main(empty)
        self.assertEqual(status, 1)
        self.assertIn("signoff", message)

    def test_failed_extraction_fails(self):
        with tempfile.TemporaryDirectory() as tools:
            fake = Path(tools) / "signoff"
            fake.write_text("#!/bin/sh\nexit 2\n")
            fake.chmod(0o755)
            status, message = self.run_main(tools)
        self.assertEqual(status, 1)
        self.assertIn("status 2", message)

    def test_no_netlist_written_fails(self):
        with tempfile.TemporaryDirectory() as tools:
            fake = Path(tools) / "signoff"
            fake.write_text("#!/bin/sh\nexit 0\n")
            fake.chmod(0o755)
            status, message = self.run_main(tools)
        self.assertEqual(status, 1)
        self.assertIn("wrote no", message)


if __name__ == "__main__":
    unittest.main()
