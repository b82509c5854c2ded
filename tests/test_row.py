# ---------------------------------------------------------------------------
# test_row.py: the row bench's two rows and their figures
# ---------------------------------------------------------------------------
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import row  # noqa: E402

INPUTS = (0.2, 16.1, 63.8, 99.6, 300.4, 499.0, 650.2, 799.1)


def log(codes, inputs=INPUTS, overflow=None, row_number=1):
    lines = []
    for col, (code, value) in enumerate(zip(codes, inputs)):
        flag = 1 if overflow == col else 0
        lines.append(f"ROWCODE row={row_number} col={col} code={code} overflow={flag} "
                     "rises=1 time_ns=13795000")
    lines += [f"in_r1_c{col}_mv = {value}" for col, value in enumerate(inputs)]
    return "\n".join(lines) + "\n"


GOOD = [4, 20, 68, 104, 305, 503, 655, 803]


class RowTest(unittest.TestCase):
    def setUp(self):
        os.environ.setdefault("PDK_ROOT", "/opt/pdk")

    def test_both_rows_convert(self):
        records = row.combine(log(GOOD), log(GOOD))
        figures = row.rowcheck.figures(records)
        self.assertEqual(figures["first_row_columns_converted"], 8)
        self.assertEqual(figures["columns_converted"], 8)
        self.assertEqual(figures["dark_code"], 4)

    def test_first_row_from_the_power_up_deck(self):
        late = [15] + GOOD[1:]
        figures = row.rowcheck.figures(row.combine(log(late), log(GOOD)))
        self.assertEqual(figures["first_row_columns_converted"], 7)
        self.assertEqual(figures["columns_converted"], 8)
        self.assertEqual(figures["dark_code"], 4)
        figures = row.rowcheck.figures(row.combine(log(GOOD), log(late)))
        self.assertEqual(figures["first_row_columns_converted"], 8)
        self.assertEqual(figures["columns_converted"], 7)
        self.assertEqual(figures["dark_code"], 15)

    def test_largest_error_of_either_row(self):
        worse = GOOD[:7] + [823]
        first = row.rowcheck.figures(row.combine(log(worse), log(GOOD)))
        second = row.rowcheck.figures(row.combine(log(GOOD), log(worse)))
        self.assertAlmostEqual(first["max_code_error_lsb"], 19.9, places=3)
        self.assertAlmostEqual(second["max_code_error_lsb"], 19.9, places=3)

    def test_overflow_does_not_convert(self):
        figures = row.rowcheck.figures(row.combine(log(GOOD), log(GOOD, overflow=7)))
        self.assertEqual(figures["columns_converted"], 7)

    def test_missing_or_garbled_log_fails(self):
        with self.assertRaises(row.RowError):
            row.combine("", log(GOOD))
        with self.assertRaises(row.RowError):
            row.combine(log(GOOD), log(GOOD)[:-40])
        with self.assertRaises(row.RowError):
            row.combine(log(GOOD), log(GOOD) + "ROWCODE row=1 col=x\n")

    def test_second_row_in_one_deck_fails(self):
        with self.assertRaises(row.RowError):
            row.combine(log(GOOD) + log(GOOD, row_number=2).split("in_r1")[0], log(GOOD))

    def test_deck_carries_its_settings(self):
        root = os.path.join(os.path.dirname(__file__), "..")
        deck = row.build_deck(root, "* header\n", "* cells\n", "convert")
        self.assertIn(".param supply_start = 1\n", deck)
        self.assertIn(".param tpor = 0.997u\n", deck)
        self.assertTrue(deck.endswith(".end\n"))
        self.assertEqual(deck.count("\n.end\n"), 1)
        deck = row.build_deck(root, "* header\n", "* cells\n", "powerup")
        self.assertIn(".param supply_start = 0\n", deck)

    def test_missing_library_fails(self):
        with self.assertRaises(row.RowError):
            row.build_deck("/nonexistent", "", "", "powerup")


if __name__ == "__main__":
    unittest.main()
