# ---------------------------------------------------------------------------
# test_rowcheck.py: row bench figures from known logs
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import rowcheck  # noqa: E402

INPUTS = [0.4, 16.2, 63.8, 100.5, 299.0, 501.2, 648.9, 799.3]


def make_log(codes_by_row, inputs=INPUTS, overflow=None, rises=None):
    lines = ["ngspice noise above", "sig_r1_c0 = 1.9"]
    for row, codes in codes_by_row.items():
        for col, value in enumerate(inputs):
            lines.append(f"in_r{row}_c{col}_mv = {value:.6e}")
        for col, code in enumerate(codes):
            flag = (overflow or {}).get((row, col), 0)
            count = (rises or {}).get((row, col), 1)
            lines.append(f"ROWCODE row={row} col={col} code={code} "
                         f"overflow={flag} rises={count} time_ns=1")
    return "\n".join(lines)


def ideal_codes(gain=1.0, sign=1):
    return [round(4 + sign * gain * value) for value in INPUTS]


class RowcheckTest(unittest.TestCase):
    def run_figures(self, text):
        return rowcheck.figures(rowcheck.parse(text))

    def test_ideal_codes(self):
        result = self.run_figures(make_log({1: ideal_codes(), 2: ideal_codes()}))
        self.assertEqual(result["columns_converted"], 8)
        self.assertEqual(result["first_row_columns_converted"], 8)
        self.assertLess(result["max_code_error_lsb"], 0.6)
        self.assertEqual(result["dark_code"], 4)
        self.assertAlmostEqual(result["col7_input_mv"], 799.3)

    def test_gain_of_two_fails(self):
        codes = [min(1023, c) for c in ideal_codes(gain=2.0)]
        result = self.run_figures(make_log({1: codes, 2: codes}))
        self.assertLessEqual(result["columns_converted"], 2)
        self.assertGreater(result["max_code_error_lsb"], 300)

    def test_small_gain_error_converts(self):
        codes = ideal_codes(gain=1.1)
        result = self.run_figures(make_log({1: codes, 2: codes}))
        self.assertEqual(result["columns_converted"], 8)
        self.assertAlmostEqual(result["max_code_error_lsb"], 79.93, delta=0.6)

    def test_swapped_sign_fails(self):
        codes = [max(0, c) for c in ideal_codes(sign=-1)]
        result = self.run_figures(make_log({1: codes, 2: codes}))
        self.assertLessEqual(result["columns_converted"], 1)

    def test_out_of_order_columns_excluded(self):
        codes = ideal_codes()
        codes[2], codes[3] = 85, 84
        result = self.run_figures(make_log({1: ideal_codes(), 2: codes}))
        self.assertEqual(result["columns_converted"], 6)
        self.assertEqual(result["first_row_columns_converted"], 8)

    def test_worst_error_in_either_order(self):
        first = ideal_codes()
        first[1] += 9
        first[6] += 3
        second = ideal_codes()
        second[1] += 3
        second[6] += 9
        for codes in (first, second):
            result = self.run_figures(make_log({1: ideal_codes(), 2: codes}))
            self.assertAlmostEqual(result["max_code_error_lsb"], 9, delta=0.6)

    def test_first_row_counted_apart(self):
        result = self.run_figures(make_log(
            {1: ideal_codes(), 2: ideal_codes()},
            overflow={(1, 5): 1}, rises={(1, 6): 2, (2, 0): 0}))
        self.assertEqual(result["first_row_columns_converted"], 6)
        self.assertEqual(result["columns_converted"], 7)

    def test_dark_code_is_smallest_input(self):
        inputs = list(INPUTS)
        inputs[0], inputs[7] = inputs[7], inputs[0]
        codes = [round(4 + v) for v in inputs]
        codes[7] = 6
        result = self.run_figures(make_log({1: codes, 2: codes}, inputs=inputs))
        self.assertEqual(result["dark_code"], 6)

    def test_missing_column_fails(self):
        text = make_log({1: ideal_codes(), 2: ideal_codes()})
        text = "\n".join(l for l in text.splitlines() if "row=2 col=4" not in l)
        with self.assertRaises(rowcheck.RowLogError):
            rowcheck.parse(text)

    def test_missing_row_fails(self):
        with self.assertRaises(rowcheck.RowLogError):
            rowcheck.parse(make_log({1: ideal_codes()}))

    def test_garbled_lines_fail(self):
        good = make_log({1: ideal_codes(), 2: ideal_codes()})
        for bad in ("ROWCODE row=1 col=x code=3 overflow=0 rises=1",
                    "in_r1_c3_mv = nan"):
            with self.assertRaises(rowcheck.RowLogError):
                rowcheck.parse(good + "\n" + bad)

    def test_main_without_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(rowcheck.main(["rowcheck", folder]), 1)
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write("")
            self.assertEqual(rowcheck.main(["rowcheck", folder]), 1)


if __name__ == "__main__":
    unittest.main()
