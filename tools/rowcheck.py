#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rowcheck.py: codes of the row bench against its measured inputs
# ---------------------------------------------------------------------------
"""Reads run.log of the row bench and prints its figures.

A column counts as converted in a row when its comparator rose exactly once
while the ramp ran, its latch closed (no overflow), its code lies within
25% of its input plus the dark window of the ideal code, and the codes of all
such columns rise with their inputs.  The ideal code is the input in mV plus
the pedestal of 4 codes.
"""
import os
import re
import sys

PEDESTAL = 4
DARK_WINDOW = 4
GAIN_WINDOW = 0.25
COLUMNS = 8
ROWS = 2

CODE_LINE = re.compile(
    r"^ROWCODE row=(\d+) col=(\d+) code=(\d+) overflow=([01]) rises=(\d+)\b")
INPUT_LINE = re.compile(
    r"^in_r(\d+)_c(\d+)_mv\s*=\s*([-+0-9.eE]+)\s*$")


class RowLogError(Exception):
    pass


def parse(text, rows=ROWS, columns=COLUMNS):
    """Return {(row, col): record} with code, overflow, rises and input_mv."""
    records = {}
    for line in text.splitlines():
        line = line.strip()
        match = CODE_LINE.match(line)
        if match:
            row, col, code, overflow, rises = (int(g) for g in match.groups())
            entry = records.setdefault((row, col), {})
            if "code" in entry:
                raise RowLogError(f"row {row} column {col} printed twice")
            entry.update(code=code, overflow=overflow, rises=rises)
            continue
        match = INPUT_LINE.match(line)
        if match:
            row, col = int(match.group(1)), int(match.group(2))
            try:
                value = float(match.group(3))
            except ValueError as error:
                raise RowLogError(f"unreadable input: {line}") from error
            records.setdefault((row, col), {})["input_mv"] = value
        elif line.startswith("ROWCODE") or line.startswith("in_r"):
            raise RowLogError(f"unparsed line: {line}")

    for row in range(1, rows + 1):
        for col in range(columns):
            entry = records.get((row, col))
            if entry is None or "code" not in entry or "input_mv" not in entry:
                raise RowLogError(f"row {row} column {col} missing")
    return records


def ideal_code(input_mv):
    return PEDESTAL + input_mv


def code_error(entry):
    return entry["code"] - ideal_code(entry["input_mv"])


def converted(records, row):
    """Columns of one row that fired once, closed and follow their inputs."""
    good = []
    for col in range(COLUMNS):
        entry = records[(row, col)]
        tolerance = GAIN_WINDOW * abs(entry["input_mv"]) + DARK_WINDOW
        if (entry["rises"] == 1 and not entry["overflow"]
                and abs(code_error(entry)) <= tolerance):
            good.append(col)

    # order: codes rise with the inputs among the columns that closed
    by_input = sorted(good, key=lambda c: records[(row, c)]["input_mv"])
    out_of_order = set()
    for lower, upper in zip(by_input, by_input[1:]):
        if records[(row, upper)]["code"] <= records[(row, lower)]["code"]:
            out_of_order.update((lower, upper))
    return [c for c in good if c not in out_of_order]


def figures(records):
    result = {
        "first_row_columns_converted": len(converted(records, 1)),
        "columns_converted": len(converted(records, ROWS)),
    }
    errors = [abs(code_error(records[(row, col)]))
              for row in range(1, ROWS + 1) for col in range(COLUMNS)]
    result["max_code_error_lsb"] = max(errors)

    # dark column: the one with the smallest input in the last row
    dark = min(range(COLUMNS), key=lambda c: records[(ROWS, c)]["input_mv"])
    result["dark_code"] = records[(ROWS, dark)]["code"]

    for col in range(COLUMNS):
        entry = records[(ROWS, col)]
        result[f"col{col}_input_mv"] = entry["input_mv"]
        result[f"col{col}_code"] = entry["code"]
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            records = parse(handle.read())
    except (OSError, RowLogError) as error:
        print(f"rowcheck: {error}", file=sys.stderr)
        return 1
    for name, value in figures(records).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float)
              else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
