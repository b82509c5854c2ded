#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# collect.py: figures and rows of the crossing runs
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})$")
MORE = re.compile(r" and (\d+) more$")
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+\w+=\s*{NUMBER})*)\s*$")
ROW = re.compile(r"^row (\S+), (met|missed|not measured)(?: on the (\w+))?: (.*)$")
EXIT = re.compile(r"^signoff sim exit (\d+)$")


class RunError(Exception):
    pass


# ---------------------------------------------------------------------------
# configuration
# ---------------------------------------------------------------------------
def load_rows(config, root):
    """Every [[spec]] row of a configuration and the files it includes."""
    rows = {}
    seen = set()

    def read(path):
        path = path.resolve()
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"cannot read {path}: {error}") from error
        includes = data.get("include", [])
        if isinstance(includes, str):
            includes = [includes]
        for name in includes:
            read(root / name)
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec

    read(Path(config))
    return rows


# ---------------------------------------------------------------------------
# one run's log
# ---------------------------------------------------------------------------
def parse_printed(text):
    """Every "name = number" line that a deck or its script printed; the last one counts."""
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    return printed


def parse_log(text, bench, corner):
    """Figures and row verdicts of one signoff sim run at one corner.

    signoff shortens a long figure line to "... and N more"; the figures
    shown come back with N, and the caller completes them from the run's own
    log.
    """
    figures = {}
    rows = {}
    status = None
    figure_line = None
    prefix = f"{bench} {corner}: "
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith(prefix):
            if figure_line is not None:
                raise RunError(f"two figure lines for {bench} at {corner}")
            figure_line = line[len(prefix):]
            continue
        match = ROW.match(line)
        if match:
            name, verdict, netlist, detail = match.groups()
            rows[name] = {"verdict": verdict, "netlist": netlist or "", "detail": detail}
            continue
        if line.startswith("row "):
            raise RunError(f"unread row line: {line}")
        match = EXIT.match(line)
        if match:
            status = int(match.group(1))

    if status is None:
        raise RunError("the run did not finish (no exit status in its log)")
    if figure_line is None:
        raise RunError(f"no figure line for {bench} at {corner}")
    more = 0
    match = MORE.search(figure_line)
    if match:
        more = int(match.group(1))
        figure_line = figure_line[:match.start()]
    for item in figure_line.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise RunError(f"gave no figures: {figure_line}")
        figures[match.group(1)] = float(match.group(2))
    # signoff sim exits 1 when a row is not met; the rows carry that verdict.
    if status != 0 and all(row["verdict"] == "met" for row in rows.values()):
        raise RunError(f"signoff sim exit {status} with every row met")
    return figures, more, rows


def complete(shown, more, printed):
    """The full figure set: the run's printed lines, checked against what signoff showed."""
    for name, value in shown.items():
        if name not in printed:
            raise RunError(f"{name} is shown but not printed in the run's log")
        if not math.isclose(value, printed[name], rel_tol=1e-4, abs_tol=1e-30):
            raise RunError(f"{name} is shown as {value} but printed as {printed[name]}")
    if len(printed) != len(shown) + more:
        raise RunError(f"{len(shown)} figures shown and {more} more, but {len(printed)} printed")
    return dict(printed)


# ---------------------------------------------------------------------------
# verdicts
# ---------------------------------------------------------------------------
def judge(verdicts, specs):
    """Rows that fail at a crossing; typical-only and stretch rows are shown, not judged."""
    failed = []
    for (corner, name), row in sorted(verdicts.items()):
        spec = specs.get(name, {})
        if spec.get("stretch") or spec.get("corners"):
            row["judged"] = False
            continue
        row["judged"] = True
        if row["verdict"] != "met":
            failed.append((corner, name, row["verdict"], row["detail"]))
    return failed


def wide_table(figures):
    """One line a bench figure, one column a crossing, in run order."""
    corners = []
    cells = {}
    for corner, bench, name, value in figures:
        if corner not in corners:
            corners.append(corner)
        cells.setdefault(f"{bench}.{name}", {})[corner] = value
    lines = ["| Figure | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for key, values in cells.items():
        row = [f"{values[corner]:.5g}" if corner in values else "" for corner in corners]
        lines.append(f"| {key} | " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="collect the crossing runs")
    parser.add_argument("--config", required=True)
    parser.add_argument("results")
    parser.add_argument("runs", nargs="+", help="CROSSING/BENCH")
    args = parser.parse_args(argv)

    results = Path(args.results)
    specs = load_rows(args.config, Path.cwd())

    figures = []
    verdicts = {}
    broken = []
    for run in args.runs:
        corner, _, bench = run.partition("/")
        if not corner or not bench or "/" in bench:
            raise SystemExit(f"collect.py: a run is CROSSING/BENCH, not {run}")
        log = results / corner / bench / "sim.log"
        deck_logs = sorted((results / corner / bench / "run" / "spec" / bench / corner).glob("*.log"))
        try:
            if not log.is_file():
                raise RunError("no log")
            shown, more, rows = parse_log(log.read_text(errors="replace"), bench, corner)
            if not deck_logs:
                raise RunError("no deck log in the run folder")
            printed = {}
            for deck_log in deck_logs:
                printed.update(parse_printed(deck_log.read_text(errors="replace")))
            found = complete(shown, more, printed)
        except RunError as error:
            broken.append((corner, bench, str(error)))
            continue
        for name, value in found.items():
            figures.append((corner, bench, name, value))
        for name, row in rows.items():
            verdicts[(corner, name)] = dict(row, bench=bench)

    failed = judge(verdicts, specs)

    # ---------------------------------------------------------------------------
    # tables
    # ---------------------------------------------------------------------------
    results.mkdir(parents=True, exist_ok=True)
    with open(results / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "figure", "value"])
        for corner, bench, name, value in figures:
            writer.writerow([corner, bench, name, f"{value:.10g}"])
    with open(results / "rows.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "row", "bench", "verdict", "judged", "detail"])
        for (corner, name), row in sorted(verdicts.items()):
            writer.writerow([corner, name, row["bench"], row["verdict"],
                             "yes" if row["judged"] else "no", row["detail"]])
    (results / "figures.md").write_text(wide_table(figures))
    with open(results / "broken.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "reason"])
        writer.writerows(broken)

    for corner, bench, name, value in figures:
        print(f"{corner:<12} {bench:<10} {name:<32} {value:.6g}")
    for corner, name, verdict, detail in failed:
        print(f"ROW {verdict.upper()}: {name} at {corner}: {detail}")
    for corner, bench, reason in broken:
        print(f"RUN FAILED: {bench} at {corner}: {reason}")
    judged = sum(1 for row in verdicts.values() if row["judged"])
    print(f"crossings: {len(args.runs)} runs, {len(broken)} failed; "
          f"{judged} rows judged, {len(failed)} not met")
    return 1 if broken or failed else 0


if __name__ == "__main__":
    sys.exit(main())
