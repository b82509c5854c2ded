# ---------------------------------------------------------------------------
# test_trim.py: trim search arithmetic and deck set-up
# ---------------------------------------------------------------------------
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import trim  # noqa: E402

HEADER = "* run at tt\n.option seed=1\n.temp -20\n.param vdd=1.62\n.param vpix=2.97\n"


def records(gain, offset=4.0, low=100.3, high=699.1, flags=None):
    result = {}
    for col in range(trim.COLUMNS):
        value = low if col == 0 else high
        entry = {"code": int(round(offset + gain * value)), "overflow": 0,
                 "rises": 1, "input_mv": value}
        entry.update((flags or {}).get(col, {}))
        result[(1, col)] = entry
    return result


class TrimTest(unittest.TestCase):
    def test_predicted_code(self):
        self.assertEqual(trim.predicted_code(1.0), 16)
        self.assertEqual(trim.predicted_code(1.052), 20)
        self.assertEqual(trim.predicted_code(0.922), 10)
        self.assertEqual(trim.predicted_code(1.5), 31)
        self.assertEqual(trim.predicted_code(0.5), 0)

    def test_direction(self):
        self.assertEqual(trim.step_direction(1.004), 1)
        self.assertEqual(trim.step_direction(0.996), -1)

    def test_gain_error(self):
        self.assertAlmostEqual(trim.gain_error_pct(1.015), 1.5)
        self.assertAlmostEqual(trim.gain_error_pct(0.985), 1.5)
        self.assertAlmostEqual(trim.gain_error_pct(2.0), 100.0)

    def test_closer_in_both_orders(self):
        near, far = (17, 1.002), (18, 0.990)
        self.assertEqual(trim.closer(near, far), near)
        self.assertEqual(trim.closer(far, near), near)

    def test_conversion_gain(self):
        self.assertAlmostEqual(trim.conversion_gain(records(1.05)), 1.05, delta=0.004)
        self.assertAlmostEqual(trim.conversion_gain(records(0.5)), 0.5, delta=0.004)

    def test_swapped_levels_fail(self):
        with self.assertRaises(trim.TrimError):
            trim.conversion_gain(records(1.0, low=699.1, high=100.3))

    def test_refused_conversions(self):
        for flags in ({1: {"overflow": 1}}, {1: {"code": 1023}}, {0: {"rises": 0}},
                      {0: {"rises": 2}}, {1: {"rises": 2}}):
            with self.assertRaises(trim.TrimError):
                trim.conversion_gain(records(1.0, flags=flags))

    def test_conditions(self):
        text = trim.set_conditions(HEADER, 27, 1.8)
        self.assertIn(".temp 27\n", text)
        self.assertIn(".param vdd=1.8\n", text)
        self.assertIn(".param vpix=2.97\n", text)
        self.assertNotIn("1.62", text)

    def test_garbled_header_fails(self):
        for header in (HEADER.replace(".temp -20\n", ""),
                       HEADER + ".param vdd=1.8\n", ""):
            with self.assertRaises(trim.TrimError):
                trim.set_conditions(header, 27, 1.8)

    def test_ties(self):
        text = trim.trim_ties(16)
        self.assertIn("Xtie4 0 0 dvdd dvdd trim4 tie_unused4", text)
        self.assertIn("Xtie0 0 0 dvdd dvdd tie_unused0 trim0", text)
        text = trim.trim_ties(1)
        self.assertIn("Xtie0 0 0 dvdd dvdd trim0 tie_unused0", text)
        self.assertIn("Xtie4 0 0 dvdd dvdd tie_unused4 trim4", text)


class SearchTest(unittest.TestCase):
    """The search against a bank whose gain follows the trim law exactly."""

    def search(self, mid_gain, corner=(85.0, 1.98), drift=1.0):
        def fake_deck(root, header, netlist, code, temp, vdd):
            return (code, temp)

        def fake_convert(job):
            code, temp = job[1]
            gain = mid_gain / (1 + trim.STEP * (code - trim.MID_CODE))
            return gain * (drift if temp != trim.TRIM_TEMP else 1.0)

        saved = trim.build_deck, trim.convert
        trim.build_deck, trim.convert = fake_deck, fake_convert
        try:
            tester = trim.Tester("/nowhere", "/nowhere", "", "", *corner)
            code = tester.search()
        finally:
            trim.build_deck, trim.convert = saved
        return code, tester

    def test_high_gain_moves_up(self):
        code, tester = self.search(1.052)
        self.assertEqual(code, 20)
        self.assertLess(trim.gain_error_pct(tester.gain("trim", code)), 0.65)

    def test_low_gain_moves_down(self):
        code, _ = self.search(0.922)
        self.assertEqual(code, 10)

    def test_half_step_picks_the_closer(self):
        # 1.0195 lies 1.5 steps up: 17 and 18 are equally near, 18 by a hair
        code, tester = self.search(1.0196)
        self.assertEqual(code, 18)

    def test_corner_drift_reported_after(self):
        code, tester = self.search(1.052, drift=1.01)
        self.assertAlmostEqual(trim.gain_error_pct(tester.gain("corner", code)), 1.0,
                               delta=0.7)

    def test_trim_conditions_reuse_runs(self):
        code, tester = self.search(1.0, corner=(trim.TRIM_TEMP, trim.TRIM_VDD))
        self.assertEqual(code, 16)
        self.assertTrue(all(condition == "trim" for condition, _ in tester.gains))


if __name__ == "__main__":
    unittest.main()
