#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# extracted.py: extracted column cells with a mult parameter
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/column.toml"
SOURCE = Path("build/extracted")
TARGET = Path("build/extracted_mult")
COUNT = "n_unit"

DEVICE = re.compile(r"^X\S+\s.*\ssky130_fd_pr__\S+(\s+\w+=\S+)*$", re.IGNORECASE)
CAPACITOR = re.compile(r"^C\S+\s+\S+\s+\S+\s+[0-9.eE+-]+[a-zA-Z]*$", re.IGNORECASE)
RESISTOR = re.compile(r"^R\S+\s+\S+\s+\S+\s+[0-9.eE+-]+[a-zA-Z]*$", re.IGNORECASE)
COUNTED = re.compile(r"\s(m|mult)=", re.IGNORECASE)


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def with_mult(text, cell):
    """Magic's netlist of one cell, scaled by a mult parameter."""
    out = []
    opened = closed = False
    for number, line in logical_lines(text):
        lower = line.lower()
        if not line or line.startswith("*"):
            out.append(line)
            continue
        if lower.startswith(".subckt"):
            words = line.split()
            if opened or len(words) < 2 or words[1] != cell:
                raise NetlistError(f"line {number}: unexpected .subckt: {line}")
            if any("=" in word for word in words):
                raise NetlistError(f"line {number}: .subckt already has parameters: {line}")
            out.append(line + " mult=1")
            out.append(f".param {COUNT} = {{mult}}")
            opened = True
            continue
        if not opened or closed:
            raise NetlistError(f"line {number}: outside the .subckt: {line}")
        if lower.startswith(".ends"):
            out.append(line)
            closed = True
            continue
        if COUNTED.search(" " + line):
            raise NetlistError(f"line {number}: already counted: {line}")
        if DEVICE.match(line):
            out.append(f"{line} mult={{{COUNT}}} m={{{COUNT}}}")
        elif CAPACITOR.match(line) or RESISTOR.match(line):
            out.append(f"{line} m={{{COUNT}}}")
        else:
            raise NetlistError(f"line {number}: unknown line: {line}")
    if not opened:
        raise NetlistError(f"no .subckt {cell}")
    if not closed:
        raise NetlistError(f"no .ends for {cell}")
    return "\n".join(out) + "\n"


def drawn_cells(config):
    with open(config, "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    if not cells:
        raise NetlistError(f"{config}: no cells")
    return cells


def main(argv):
    config = argv[1] if len(argv) > 1 else CONFIG
    TARGET.mkdir(parents=True, exist_ok=True)
    for cell in drawn_cells(config):
        source = SOURCE / f"{cell}.spice"
        source.unlink(missing_ok=True)
        try:
            result = subprocess.run(["signoff", "extract", config, cell])
        except FileNotFoundError:
            print("signoff is not on the PATH", file=sys.stderr)
            return 1
        if result.returncode != 0:
            print(f"signoff extract {cell} failed with status {result.returncode}", file=sys.stderr)
            return 1
        if not source.is_file():
            print(f"signoff extract {cell} wrote no {source}", file=sys.stderr)
            return 1
        try:
            text = with_mult(source.read_text(), cell)
        except NetlistError as error:
            print(f"{source}: {error}", file=sys.stderr)
            return 1
        target = TARGET / f"{cell}.spice"
        target.write_text(text)
        print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
