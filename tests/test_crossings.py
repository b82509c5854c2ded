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
        figures, more, rows = collect.parse_log(text, "sink", "ss_lv_hot")
        self.assertEqual(more, 0)
        self.assertEqual(figures["sink_ua"], 15.073)
        self.assertEqual(figures["pre_edge_s"], 1.9775e-08)
        self.assertEqual(figures["pre_far_mv"], 114.17)
        self.assertEqual(len(figures), 5)
        self.assertEqual(rows["sink_current"]["verdict"], "met")
        self.assertEqual(rows["sink_current"]["netlist"], "schematic")

    def test_shortened_line(self):
        text = (CASES / "good" / "ff_rc_high" / "bias" / "sim.log").read_text()
        figures, more, _ = collect.parse_log(text, "bias", "ff_rc_high")
        self.assertEqual(more, 2)
        self.assertEqual(figures, {"max_ratio_error_pct": 6.25, "pgate_v": 1.2031})

    def test_missed_row(self):
        _, _, rows = collect.parse_log(read_case("missed.log"), "sink", "ss_lv_hot")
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

    def test_unmeasured_row_is_kept(self):
        _, _, rows = collect.parse_log(read_case("droop_unmeasured.log"), "droop", "ss_hv_cold")
        self.assertEqual(rows["hold_droop"]["verdict"], "not measured")

    def test_failed_exit_with_every_row_met_fails(self):
        with self.assertRaisesRegex(collect.RunError, "exit 1 with every row met"):
            collect.parse_log(read_case("exit_all_met.log"), "sink", "ss_lv_hot")


class Printed(unittest.TestCase):
    SHOWN = {"max_ratio_error_pct": 6.25, "pgate_v": 1.2031}

    def deck_log(self):
        return (CASES / "good" / "ff_rc_high" / "bias" / "run" / "spec" / "bias"
                / "ff_rc_high" / "run.log").read_text()

    def test_printed_lines(self):
        text = (CASES / "good" / "ss_lv_hot" / "sink" / "run" / "spec" / "sink"
                / "ss_lv_hot" / "run.log").read_text()
        printed = collect.parse_printed(text)
        self.assertEqual(printed["pre_edge_s"], 1.9775e-08)
        self.assertEqual(printed["sink_ua"], 15.07314)
        self.assertNotIn("TEMP", printed)
        self.assertEqual(len(printed), 5)

    def test_last_print_counts(self):
        printed = collect.parse_printed("margin = 1.0\nmargin = 0.0\n")
        self.assertEqual(printed["margin"], 0.0)

    def test_completes_shortened_line(self):
        found = collect.complete(self.SHOWN, 2, collect.parse_printed(self.deck_log()))
        self.assertEqual(found["line_row1_mv"], -19.7)
        self.assertEqual(found["held_row3_mv"], 0.49)
        self.assertEqual(len(found), 4)

    def test_shown_value_that_differs_fails(self):
        printed = collect.parse_printed(read_case("shown_differs.log"))
        with self.assertRaisesRegex(collect.RunError, "pgate_v is shown as"):
            collect.complete(self.SHOWN, 2, printed)

    def test_missing_figure_fails(self):
        printed = collect.parse_printed(read_case("one_short.log"))
        with self.assertRaisesRegex(collect.RunError, "2 more, but 3 printed"):
            collect.complete(self.SHOWN, 2, printed)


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


class WideTable(unittest.TestCase):
    def test_cells_and_gaps(self):
        figures = [
            ("ss_lv_hot", "sink", "sink_ua", 15.07314),
            ("ff_rc_high", "sink", "sink_ua", 15.23428),
            ("ff_rc_high", "bias", "pgate_v", 1.502448),
        ]
        lines = collect.wide_table(figures).splitlines()
        self.assertEqual(lines[0], "| Figure | ss_lv_hot | ff_rc_high |")
        self.assertEqual(lines[2], "| sink.sink_ua | 15.073 | 15.234 |")
        self.assertEqual(lines[3], "| bias.pgate_v |  | 1.5024 |")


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
        self.assertEqual(values[("ff_rc_high", "pgate_v")], 1.2031)
        self.assertEqual(values[("ff_rc_high", "held_row3_mv")], 0.49)
        self.assertEqual(values[("ss_lv_hot", "sink_ua")], 15.07314)

    def test_missing_deck_log_fails(self):
        shutil.rmtree(self.results / "ss_lv_hot" / "sink" / "run")
        status, output = self.run_main(["ss_lv_hot/sink"])
        self.assertEqual(status, 1)
        self.assertIn("no deck log", output)

    def test_missing_run_fails(self):
        status, output = self.run_main(["ss_lv_hot/sink", "ss_lv_hot/droop"])
        self.assertEqual(status, 1)
        self.assertIn("RUN FAILED: droop at ss_lv_hot: no log", output)

    def test_missed_row_fails(self):
        folder = self.results / "ss_lv_hot" / "sink"
        shutil.copy(CASES / "missed.log", folder / "sim.log")
        shutil.copy(CASES / "missed_run.log", folder / "run" / "spec" / "sink" / "ss_lv_hot" / "run.log")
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
