#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py: production trim of the ramp current on the transistor bank
# ---------------------------------------------------------------------------
"""The tester's trim search.

At this corner's process, 27 C and 1.8 V, the bank converts the two tester
levels at the mid code; the gain (codes per mV of pin input) gives the
nearest code, which is converted again and moved one step where that is
closer.  The code is then held, and both levels are converted at the
corner's own supply and temperature.  A conversion with an overflow, a code
of 1023 or a comparator that did not fire exactly once is refused.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rowcheck  # noqa: E402

MID_CODE = 16
LAST_CODE = 31
STEP = 1 / 78          # DAC unit over the 78 units at the mid code
LEVELS_V = (0.1, 0.7)
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
PARALLEL_RUNS = 4
COLUMNS = 2            # column 0 converts the low level, column 1 the high

LIBRARIES = ("analog/column.spice", "analog/bank8.spice", "benches/lib/line.spice",
             "benches/lib/supply.spice", "benches/lib/row_control.spice",
             "benches/lib/trim_row.spice")
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class TrimError(Exception):
    pass


# ---------------------------------------------------------------------------
# Search arithmetic
# ---------------------------------------------------------------------------
def predicted_code(mid_gain):
    """Code whose ramp current brings the mid-code gain to one code per mV."""
    code = MID_CODE + (mid_gain - 1.0) / STEP
    return min(LAST_CODE, max(0, int(round(code))))


def step_direction(gain):
    """A gain above one needs a steeper ramp, so more current: a higher code."""
    return 1 if gain > 1.0 else -1


def gain_error_pct(gain):
    return abs(gain - 1.0) * 100.0


def closer(first, second):
    """(code, gain) pair whose gain is closer to one; the first on a tie."""
    return second if abs(second[1] - 1.0) < abs(first[1] - 1.0) else first


def conversion_gain(records):
    """Codes per mV between the two levels, from one row's records."""
    for col in range(COLUMNS):
        entry = records[(1, col)]
        if entry["overflow"] or entry["code"] >= 1023 or entry["rises"] != 1:
            raise TrimError(f"conversion refused: column {col} read code "
                            f"{entry['code']}, overflow {entry['overflow']}, "
                            f"{entry['rises']} comparator rises")
    low, high = records[(1, 0)], records[(1, 1)]
    code_span = high["code"] - low["code"]
    input_span = high["input_mv"] - low["input_mv"]
    if input_span <= 0:
        raise TrimError(f"levels not apart at the pin: {input_span:.3f} mV")
    return code_span / input_span


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def set_conditions(header, temp, vdd):
    """The corner header with its temperature and supply replaced."""
    lines = header.splitlines()
    temps = [i for i, line in enumerate(lines) if re.match(r"^\.temp\s", line)]
    vdds = [i for i, line in enumerate(lines)
            if re.match(r"^\.param\s+vdd\s*=", line, re.IGNORECASE)]
    if len(temps) != 1 or len(vdds) != 1:
        raise TrimError("header without exactly one .temp and one vdd parameter")
    lines[temps[0]] = f".temp {temp:g}"
    lines[vdds[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def trim_ties(code):
    """Tie cells setting TRIM[4:0]; each bit takes the HI or the LO output."""
    lines = []
    for bit in range(5):
        if (code >> bit) & 1:
            lines.append(f"Xtie{bit} 0 0 dvdd dvdd trim{bit} tie_unused{bit} "
                         "sky130_fd_sc_hd__conb_1")
        else:
            lines.append(f"Xtie{bit} 0 0 dvdd dvdd tie_unused{bit} trim{bit} "
                         "sky130_fd_sc_hd__conb_1")
    return "\n".join(lines) + "\n"


def build_deck(root, header, netlist, code, temp, vdd):
    parts = [f"trim conversion at code {code}, {temp:g} C, {vdd:g} V\n",
             set_conditions(header, temp, vdd),
             netlist,
             f".include {os.path.join(os.environ['PDK_ROOT'], STD_CELLS)}\n",
             f".param vin_low = {LEVELS_V[0]}\n.param vin_high = {LEVELS_V[1]}\n"]
    for name in LIBRARIES:
        with open(os.path.join(root, name), encoding="utf-8") as handle:
            text = handle.read().replace("$ROOT", root)
        # the body's own title and .end belong to the composed deck
        parts.append(text.replace("\n.end\n", "\n"))
    parts.append(trim_ties(code))
    parts.append(".end\n")
    return "".join(parts)


def convert(job):
    """Run one conversion deck in its own folder; return its gain."""
    folder, deck = job
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, "convert.sp")
    with open(deck_path, "w", encoding="utf-8") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w", encoding="utf-8") as log:
        status = subprocess.run(["ngspice", "-b", "convert.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if status.returncode != 0:
        raise TrimError(f"ngspice failed in {folder}")
    try:
        records = rowcheck.parse(text, rows=1, columns=COLUMNS)
    except rowcheck.RowLogError as error:
        raise TrimError(f"{folder}: {error}") from error
    return conversion_gain(records)


# ---------------------------------------------------------------------------
# Tester
# ---------------------------------------------------------------------------
class Tester:
    def __init__(self, root, work, header, netlist, corner_temp, corner_vdd):
        self.root = root
        self.work = work
        self.header = header
        self.netlist = netlist
        self.conditions = {"trim": (TRIM_TEMP, TRIM_VDD),
                           "corner": (corner_temp, corner_vdd)}
        self.gains = {}

    def key(self, condition, code):
        """Corner runs at the trim conditions are the trim runs themselves."""
        if self.conditions["corner"] == self.conditions["trim"]:
            condition = "trim"
        return (condition, code)

    def gain(self, condition, code):
        return self.gains[self.key(condition, code)]

    def run(self, wanted):
        """Convert every (condition, code) not yet converted, in parallel."""
        jobs = [key for key in dict.fromkeys(self.key(*item) for item in wanted)
                if key not in self.gains]
        decks = []
        for condition, code in jobs:
            temp, vdd = self.conditions[condition]
            folder = os.path.join(self.work, f"{condition}_code{code}")
            decks.append((folder, build_deck(self.root, self.header, self.netlist,
                                             code, temp, vdd)))
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            for key, gain in zip(jobs, pool.map(convert, decks)):
                self.gains[key] = gain
                print(f"# {key[0]} code {key[1]}: {gain:.5f} codes/mV", flush=True)

    def search(self):
        self.run([("trim", MID_CODE), ("corner", MID_CODE)])
        mid_gain = self.gain("trim", MID_CODE)
        first = predicted_code(mid_gain)
        guess = first + step_direction(mid_gain / (1 + STEP * (first - MID_CODE)))
        candidates = [first] + ([guess] if 0 <= guess <= LAST_CODE else [])
        self.run([(c, k) for k in candidates for c in ("trim", "corner")])

        # the step that the tester takes from its first code
        held = (first, self.gain("trim", first))
        neighbour = first + step_direction(held[1])
        if 0 <= neighbour <= LAST_CODE:
            self.run([("trim", neighbour)])
            held = closer(held, (neighbour, self.gain("trim", neighbour)))
        self.run([("corner", held[0])])
        return held[0]


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"trim: {name} is not set", file=sys.stderr)
            return 1
    root = os.getcwd()
    try:
        with open(os.environ["SIGNOFF_HEADER"], encoding="utf-8") as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"], encoding="utf-8") as handle:
            netlist = handle.read()
        tester = Tester(root, os.environ["SIGNOFF_DIR"], header, netlist,
                        float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
        code = tester.search()
    except (OSError, ValueError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    before = tester.gain("corner", MID_CODE)
    after = tester.gain("corner", code)
    print(f"trim_code = {code}")
    print(f"gain_error_before_pct = {gain_error_pct(before):.4f}")
    print(f"gain_error_after_pct = {gain_error_pct(after):.4f}")
    print(f"gain_error_at_trim_pct = {gain_error_pct(tester.gain('trim', code)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
