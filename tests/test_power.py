# ---------------------------------------------------------------------------
# test_power.py: power figures from known currents and reports
# ---------------------------------------------------------------------------
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import power  # noqa: E402

DECK = {"column_ua": 7.5, "ramp_ua": 130.0, "bias_ua": 70.0, "column_supply": 1.8,
        "ramp_supply": 1.8, "bias_supply": 1.8, "crossing_count": 516.2}

DECK_LOG = """\
column_mean         = -7.500000e-06 from=  3.244750e-06 to=  1.404475e-05
column_ua = 7.5000000000e+00
ramp_ua = 1.3000000000e+02
bias_ua = 7.0000000000e+01
column_supply = 1.8000000000e+00
ramp_supply = 1.8000000000e+00
bias_supply = 1.8000000000e+00
crossing_count = 5.1620000000e+02
"""

REPORT = """\
gray_latch_pins 2560
gray_bits 10
gray_drivers 40
""" + "".join(f"gray_bus {bit} loads 256\n" for bit in range(10)) + """\
Annotated 41693 pin activities.
vcd         41693
unannotated    80
Unannotated pins:
""" + "".join(f" gray_driver_{bit}_{segment}/{pin}\n" for bit in range(10)
              for segment in range(4) for pin in "AX") + """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           8.000000e-04 1.000000e-04 5.000000e-08 9.000500e-04  58.6%
Combinational        4.000000e-04 2.000000e-04 1.000000e-08 6.000100e-04  39.1%
Clock                3.000000e-05 5.000000e-06 0.000000e+00 3.500000e-05   2.3%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.230000e-03 3.050000e-04 6.000000e-08 1.535060e-03 100.0%
                            80.1%        19.9%         0.0%
"""

SIM_LOG = """\
VCD info: dumpfile power.vcd opened for output.
POWERTB window_ns=10800.000 checked=256 errors=0
power_tb.sv:101: $finish called at 21610076 (1ps)
"""


def dump(start=1000, length_ps=10800000, start_changes="", end_changes="1:"):
    end = start + length_ps
    return f"""$date today $end
$timescale
\t1ps
$end
$scope module power_tb $end
$var wire 1 ! clk $end
$var wire 10 " data [9:0] $end
$var reg 1 : window_mark $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b11000 #
$end
#{start}
$dumpvars
0!
b0000000000 "
0:
$end
{start_changes}
#{start + 2425}
1!
b0000000001 "
#{end}
{end_changes}
#{end + 1}
"""


class ArithmeticTest(unittest.TestCase):
    def test_supply_power(self):
        self.assertAlmostEqual(power.supply_power_uw(5.0, 1.8), 9.0)
        self.assertAlmostEqual(power.supply_power_uw(5.0, 1.62), 8.1)

    def test_current_into_the_source_fails(self):
        for current in (-5.0, 0.0):
            with self.assertRaises(power.PowerError):
                power.supply_power_uw(current, 1.8)

    def test_figures(self):
        result = power.figures(DECK, 1.536e-3, 1.8)
        self.assertAlmostEqual(result["analog_column_uw"], 13.5, places=6)
        self.assertAlmostEqual(result["logic_total_uw"], 1536.0, places=6)
        self.assertAlmostEqual(result["logic_share_uw"], 6.0, places=6)
        self.assertAlmostEqual(result["column_uw"], 19.5, places=6)
        self.assertAlmostEqual(result["ramp_bias_uw"], 360.0, places=6)
        self.assertAlmostEqual(result["ramp_uw"], 234.0, places=6)
        self.assertAlmostEqual(result["bias_uw"], 126.0, places=6)

    def test_figures_use_the_corner_supply(self):
        deck = dict(DECK, column_supply=1.98, ramp_supply=1.98, bias_supply=1.98)
        result = power.figures(deck, 1.536e-3, 1.98)
        self.assertAlmostEqual(result["column_uw"], 7.5 * 1.98 + 6.0, places=6)

    def test_supply_not_at_the_corner_fails(self):
        for name in ("column_supply", "ramp_supply", "bias_supply"):
            with self.assertRaises(power.PowerError):
                power.figures(dict(DECK, **{name: 1.62}), 1.536e-3, 1.8)

    def test_column_that_did_not_convert_fails(self):
        for count in (-20.0, 1023.0):
            with self.assertRaises(power.PowerError):
                power.figures(dict(DECK, crossing_count=count), 1.536e-3, 1.8)

    def test_logic_without_power_fails(self):
        for total in (0.0, -1e-3):
            with self.assertRaises(power.PowerError):
                power.figures(DECK, total, 1.8)


class DeckLogTest(unittest.TestCase):
    def test_parse(self):
        found = power.parse_deck_log(DECK_LOG)
        self.assertEqual(found, DECK)

    def test_missing_figure_fails(self):
        with self.assertRaises(power.PowerError):
            power.parse_deck_log(DECK_LOG.replace("bias_ua = 7.0000000000e+01\n", ""))
        with self.assertRaises(power.PowerError):
            power.parse_deck_log("")

    def test_garbled_figure_fails(self):
        for bad in ("nan", "-", "7.5uA"):
            with self.assertRaises(power.PowerError):
                power.parse_deck_log(DECK_LOG.replace("7.5000000000e+00", bad))

    def test_unparsed_figure_line_fails(self):
        for bad in ("column_ua = 7.5 uA", "column_ua 7.5", "column_ua = 7.5 from= 3e-06"):
            with self.assertRaises(power.PowerError):
                power.parse_deck_log(DECK_LOG.replace("column_ua = 7.5000000000e+00", bad))

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(power.PowerError):
            power.parse_deck_log(DECK_LOG + "ramp_ua = 1.0e+02\n")


class PowerReportTest(unittest.TestCase):
    def test_total(self):
        self.assertAlmostEqual(power.parse_power_report(REPORT), 1.53506e-3, places=12)

    def test_missing_group_fails(self):
        for group in ("Total", "Clock"):
            text = "\n".join(line for line in REPORT.splitlines()
                             if not line.startswith(group))
            with self.assertRaises(power.PowerError):
                power.parse_power_report(text)
        with self.assertRaises(power.PowerError):
            power.parse_power_report("")

    def test_unparsed_line_fails(self):
        for old, new in (("1.535060e-03 100.0%", "n/a 100.0%"),
                         ("9.000500e-04  58.6%", "9.000500e-04"),
                         ("Combinational        4.000000e-04", "Combinational        4.0e-04W")):
            with self.assertRaises(power.PowerError):
                power.parse_power_report(REPORT.replace(old, new))

    def test_parts_that_do_not_add_up_fail(self):
        with self.assertRaises(power.PowerError):
            power.parse_power_report(REPORT.replace("1.535060e-03", "3.070120e-03"))
        with self.assertRaises(power.PowerError):
            power.parse_power_report(REPORT.replace("6.000100e-04", "1.200020e-03"))

    def test_annotation(self):
        power.check_annotation(REPORT)

    def test_bad_annotation_fails(self):
        cases = (REPORT.replace("gray_bits 10", "gray_bits 9"),
                 REPORT.replace("gray_latch_pins 2560", "gray_latch_pins 80"),
                 REPORT.replace("gray_bus 3 loads 256", "gray_bus 3 loads 259"),
                 REPORT.replace("gray_drivers 40", "gray_drivers 10"),
                 REPORT.replace("unannotated    80", "unannotated    81")
                 .replace(" gray_driver_9_3/X\n", " gray_driver_9_3/X\n u_cell_3/Q\n"),
                 REPORT.replace(" gray_driver_9_3/X\n", " u_cell_3/Q\n"),
                 REPORT.replace("vcd         41693", "vcd         0"),
                 REPORT + "Warning 1452: clock clk vcd period 12.5 differs\n",
                 REPORT.replace("gray_bits 10\n", ""))
        for text in cases:
            with self.assertRaises(power.PowerError):
                power.check_annotation(text)


class ActivityTest(unittest.TestCase):
    def test_testbench(self):
        power.check_testbench(SIM_LOG)

    def test_bad_testbench_fails(self):
        for text in (SIM_LOG.replace("errors=0", "errors=3"),
                     SIM_LOG.replace("checked=256", "checked=255"),
                     SIM_LOG.replace("10800.000", "5400.000"),
                     SIM_LOG.replace("POWERTB", "POWER"), ""):
            with self.assertRaises(power.PowerError):
                power.check_testbench(text)

    def test_window(self):
        self.assertAlmostEqual(power.dump_window_ns(dump()), 10800.0, places=6)
        self.assertAlmostEqual(power.dump_window_ns(dump(length_ps=5400000)), 5400.0,
                               places=6)

    def test_window_in_ns(self):
        text = dump(start=1, length_ps=10800).replace("\t1ps", "\t1ns")
        self.assertAlmostEqual(power.dump_window_ns(text), 10800.0, places=6)

    def test_moving_ends_fail(self):
        for text in (dump(start_changes="1!"), dump(end_changes="1:\n0!"),
                     dump(end_changes="")):
            with self.assertRaises(power.PowerError):
                power.dump_window_ns(text)

    def test_garbled_dump_fails(self):
        for text in (dump().replace("\t1ps", "\t10ps"),
                     dump().replace("window_mark", "marker"),
                     dump().split("$enddefinitions")[0], ""):
            with self.assertRaises(power.PowerError):
                power.dump_window_ns(text)


if __name__ == "__main__":
    unittest.main()
