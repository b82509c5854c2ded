# ---------------------------------------------------------------------------
# test_crossings.py: tests of the crossings collector
# ---------------------------------------------------------------------------
import contextlib
import csv
import io
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "crossings"))

import collect  # noqa: E402


def read_case(name):
    return (CASES / name).read_text()


class ParseLog(unittest.TestCase):
    def test_figures_and_rows(self):
        text = (CASES / "good" / "ss_lv_hot" / "sink" / "sim.log").read_text()
        figures, rows = collect.parse_log(text, "sink", "ss_lv_hot")
        self.assertEqual(figures["sink_ua"], 15.073)
        self.assertEqual(figures["pre_edge_s"], 1.9775e-08)
        self.assertEqual(figures["pre_far_mv"], 114.17)
        self.assertEqual(len(figures), 5)
        self.assertEqual(rows["sink_current"]["verdict"], "met")
        self.assertEqual(rows["sink_current"]["netlist"], "schematic")

    def test_negative_figure(self):
        text = (CASES / "good" / "ff_rc_high" / "bias" / "sim.log").read_text()
        figures, _ = collect.parse_log(text, "bias", "ff_rc_high")
        self.assertEqual(figures["line_row1_mv"], -19.7)

    def test_missed_row(self):
        _, rows = collect.parse_log(read_case("missed.log"), "sink", "ss_lv_hot")
        self.assertEqual(rows["sink_current"]["verdict"], "missed")

    def test_ngspice_error_fails(self):
        with self.assertRaisesRegex(collect.RunError, "gave no figures"):
            collect.parse_log(read_case("ngspice_error.log"), "servo_stb", "ss_lv_hot")

    def test_unfinished_run_fails(self):
        with self.assertRaisesRegex(collect.RunError, "did not finish"):
            collect.parse_log(read_case("truncated.log"), "sink", "ss_lv_hot")

    def test_garbled_figure_fails(self):
        with self.assertRaises(collect.RunError):
            collect.parse_log(read_case("garbled.log"), "sink", "ss_lv_hot")

    def test_unread_row_line_fails(self):
        with self.assertRaisesRegex(collect.RunError, "unread row line"):
            collect.parse_log(read_case("unread_row.log"), "sink", "ss_lv_hot")

    def test_log_of_another_corner_fails(self):
        with self.assertRaisesRegex(collect.RunError, "no figure line"):
            collect.parse_log(read_case("other_corner.log"), "sink", "ss_lv_hot")

    def test_empty_log_fails(self):
        with self.assertRaises(collect.RunError):
            collect.parse_log("", "sink", "ss_lv_hot")


class Judge(unittest.TestCase):
    def setUp(self):
        self.specs = collect.load_rows(CASES / "config.toml", ROOT)

    def test_includes_are_read(self):
        self.assertIn("sink_current", self.specs)
        self.assertIn("pgate_headroom", self.specs)

    def test_typical_and_stretch_rows_are_not_judged(self):
        verdicts = {
            ("ff_rc_high", "bias_ratio"): {"verdict": "missed", "detail": "6.25 %"},
            ("ff_rc_high", "sink_stretch"): {"verdict": "missed", "detail": "14 uA"},
            ("ff_rc_high", "pgate_headroom"): {"verdict": "met", "detail": "1.2 V"},
        }
        self.assertEqual(collect.judge(verdicts, self.specs), [])
        self.assertFalse(verdicts[("ff_rc_high", "bias_ratio")]["judged"])
        self.assertTrue(verdicts[("ff_rc_high", "pgate_headroom")]["judged"])

    def test_missed_and_unmeasured_rows_fail(self):
        verdicts = {
            ("ss_lv_hot", "sink_current"): {"verdict": "missed", "detail": "13.2 uA"},
            ("ss_lv_hot", "pgate_headroom"): {"verdict": "not measured", "detail": "no value"},
        }
        failed = collect.judge(verdicts, self.specs)
        self.assertEqual({name for _, name, _, _ in failed}, {"sink_current", "pgate_headroom"})

    def test_missing_config_fails(self):
        with self.assertRaises(collect.RunError):
            collect.load_rows(CASES / "absent.toml", ROOT)


class Main(unittest.TestCase):
    def setUp(self):
        self.cwd = os.getcwd()
        os.chdir(ROOT)
        self.results = Path(tempfile.mkdtemp())
        shutil.copytree(CASES / "good", self.results, dirs_exist_ok=True)

    def tearDown(self):
        os.chdir(self.cwd)
        shutil.rmtree(self.results)

    def run_main(self, runs):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = collect.main(["--config", str(CASES / "config.toml"), str(self.results)] + runs)
        return status, output.getvalue()

    def test_good_runs_pass(self):
        status, output = self.run_main(["ss_lv_hot/sink", "ff_rc_high/bias"])
        self.assertEqual(status, 0, output)
        with open(self.results / "figures.csv") as handle:
            rows = list(csv.DictReader(handle))
        values = {(row["crossing"], row["figure"]): float(row["value"]) for row in rows}
        self.assertEqual(values[("ss_lv_hot", "sink_ua")], 15.073)
        self.assertEqual(values[("ff_rc_high", "pgate_v")], 1.2031)

    def test_missing_run_fails(self):
        status, output = self.run_main(["ss_lv_hot/sink", "ss_lv_hot/droop"])
        self.assertEqual(status, 1)
        self.assertIn("RUN FAILED: droop at ss_lv_hot: no log", output)

    def test_missed_row_fails(self):
        shutil.copy(CASES / "missed.log", self.results / "ss_lv_hot" / "sink" / "sim.log")
        status, output = self.run_main(["ss_lv_hot/sink"])
        self.assertEqual(status, 1)
        self.assertIn("ROW MISSED: sink_current at ss_lv_hot", output)

    def test_failed_run_fails(self):
        folder = self.results / "ss_lv_hot" / "servo_stb"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "ngspice_error.log", folder / "sim.log")
        status, output = self.run_main(["ss_lv_hot/sink", "ss_lv_hot/servo_stb"])
        self.assertEqual(status, 1)
        self.assertIn("RUN FAILED: servo_stb at ss_lv_hot", output)


if __name__ == "__main__":
    unittest.main()
