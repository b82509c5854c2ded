#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# row.py: power-up row and converting row of the bank, in parallel
# ---------------------------------------------------------------------------
"""The row bench.

Two decks run side by side on the eight-column bank with its logic: the
first row after the supplies ramp from 0 V, and a row that starts from the
operating point with the supplies up.  The power-up row gives
first_row_columns_converted; the converting row gives columns_converted and
dark_code, and max_code_error_lsb is the larger of the two rows.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rowcheck  # noqa: E402

LIBRARIES = ("analog/column.spice", "analog/bank8.spice", "benches/lib/pixel.spice",
             "benches/lib/line.spice", "benches/lib/supply.spice",
             "benches/lib/row_control.spice", "benches/lib/row_bank.spice")
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# supplies from 0 V over 2 us with the array in reset until 3 us, or at
# their levels from the operating point with the logic in reset for 1 us
ROWS = {
    "powerup": {"supply_start": 0, "tramp": "2u", "tpor": "2.997u"},
    "convert": {"supply_start": 1, "tramp": "1u", "tpor": "0.997u"},
}


class RowError(Exception):
    pass


def build_deck(root, header, netlist, name):
    settings = ROWS[name]
    parts = [f"row bench, {name} row\n", header, netlist,
             f".include {os.path.join(os.environ['PDK_ROOT'], STD_CELLS)}\n"]
    parts += [f".param {key} = {value}\n" for key, value in settings.items()]
    for library in LIBRARIES:
        path = os.path.join(root, library)
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read().replace("$ROOT", root)
        except OSError as error:
            raise RowError(f"missing library {library}") from error
        parts.append(text.replace("\n.end\n", "\n"))
    parts.append(".end\n")
    return "".join(parts)


def simulate(job):
    """Run one deck in its own folder and return its log."""
    folder, deck = job
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "row.sp"), "w", encoding="utf-8") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w", encoding="utf-8") as log:
        status = subprocess.run(["ngspice", "-b", "row.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if status.returncode != 0:
        raise RowError(f"ngspice failed in {folder}")
    return text


def combine(powerup_log, convert_log):
    """Records of the power-up row as row 1 and the converting row as row 2."""
    records = {}
    for row, text in ((1, powerup_log), (2, convert_log)):
        try:
            parsed = rowcheck.parse(text, rows=1)
        except rowcheck.RowLogError as error:
            raise RowError(f"row {row}: {error}") from error
        extra = [key for key in parsed if key[0] != 1]
        if extra:
            raise RowError(f"row {row}: the deck converted more than one row")
        for (_, col), entry in parsed.items():
            records[(row, col)] = entry
    return records


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"row: {name} is not set", file=sys.stderr)
            return 1
    root = os.getcwd()
    try:
        with open(os.environ["SIGNOFF_HEADER"], encoding="utf-8") as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"], encoding="utf-8") as handle:
            netlist = handle.read()
        jobs = [(os.path.join(os.environ["SIGNOFF_DIR"], name),
                 build_deck(root, header, netlist, name)) for name in ROWS]
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            logs = dict(zip(ROWS, pool.map(simulate, jobs)))
        records = combine(logs["powerup"], logs["convert"])
    except (OSError, RowError) as error:
        print(f"row: {error}", file=sys.stderr)
        return 1

    for row, name in ((1, "powerup"), (2, "convert")):
        for col in range(rowcheck.COLUMNS):
            entry = records[(row, col)]
            print(f"# {name} column {col}: input {entry['input_mv']:.2f} mV, "
                  f"code {entry['code']}, overflow {entry['overflow']}, "
                  f"rises {entry['rises']}")
    for name, value in rowcheck.figures(records).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
