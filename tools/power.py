#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power.py: column, ramp and bias power over one row
# ---------------------------------------------------------------------------
"""Power of the bank at this corner.

The transistor part is one ngspice deck from the operating point, measured
over its second row: bias_gen, ramp_gen and one column, each on its own supply
source, with the other 255 columns as loads.  The logic part is the
synthesised conversion logic, simulated for one row in Icarus and reported
by OpenSTA at that activity; its share is the total over the 256 columns.
"""
import glob
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402

N_COLS = 256
TRIM_CODE = 16
GRAY_LOAD_PF = 3.3
GRAY_SEGMENTS = 4
ROW_NS = 1728 * 6.25
SUPPLY_TOLERANCE_V = 1e-3
CROSSING_WINDOW = (400, 640)   # 512 mV input, code 516 within the +-20 % trim range

LIBRARIES = ("analog/column.spice", "benches/lib/line.spice", "benches/lib/supply.spice",
             "benches/lib/row_control.spice", "benches/lib/power_row.spice")

# nearest sky130_fd_sc_hd Liberty corners of the kit
LIBERTY = {"tt": "tt_025C_1v80", "slow_cold": "ss_n40C_1v60", "fast_hot": "ff_100C_1v95"}
SYNTH_LIBERTY = "tt"
SC_HD = "sky130A/libs.ref/sky130_fd_sc_hd"

DECK_FIGURES = ("column_ua", "ramp_ua", "bias_ua", "column_supply", "ramp_supply",
                "bias_supply", "crossing_count")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PowerError(Exception):
    pass


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def supply_power_uw(current_ua, vdd):
    """Mean power from a supply; a block must draw current from it."""
    if not current_ua > 0:
        raise PowerError(f"mean supply current {current_ua} uA is not a drawn current")
    return current_ua * vdd


def figures(deck, logic_total_w, vdd):
    """Bench figures from the deck's mean currents and the logic's total power."""
    if not logic_total_w > 0:
        raise PowerError(f"logic power {logic_total_w} W is not positive")
    for name in ("column_supply", "ramp_supply", "bias_supply"):
        if abs(deck[name] - vdd) > SUPPLY_TOLERANCE_V:
            raise PowerError(f"{name} {deck[name]} V is not the corner's {vdd} V")
    low, high = CROSSING_WINDOW
    if not low <= deck["crossing_count"] <= high:
        raise PowerError(f"column crossed at count {deck['crossing_count']}, "
                         f"outside {low} to {high} for a mid-scale input")

    analog = supply_power_uw(deck["column_ua"], vdd)
    logic_total_uw = logic_total_w * 1e6
    share = logic_total_uw / N_COLS
    return {
        "column_uw": analog + share,
        "ramp_bias_uw": (supply_power_uw(deck["ramp_ua"], vdd)
                         + supply_power_uw(deck["bias_ua"], vdd)),
        "analog_column_uw": analog,
        "logic_share_uw": share,
        "logic_total_uw": logic_total_uw,
        "ramp_uw": supply_power_uw(deck["ramp_ua"], vdd),
        "bias_uw": supply_power_uw(deck["bias_ua"], vdd),
    }


# ---------------------------------------------------------------------------
# Logs and reports
# ---------------------------------------------------------------------------
def parse_deck_log(text):
    """The deck's printed figures, each exactly once and numeric."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in DECK_FIGURES:
            continue
        match = re.fullmatch(rf"\s*([a-z_]+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise PowerError(f"unparsed figure line: {line.strip()}")
        name, value = match.groups()
        if name in found:
            raise PowerError(f"{name} printed twice")
        found[name] = float(value)
    missing = [name for name in DECK_FIGURES if name not in found]
    if missing:
        raise PowerError(f"deck printed no {', '.join(missing)}")
    return found


def parse_power_report(text):
    """Total power in W from OpenSTA's report_power table.

    Every group row must be read, the groups must add up to the total and
    each row's parts to its own total.
    """
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in POWER_GROUPS:
            continue
        match = re.fullmatch(rf"\s*(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})"
                             rf"\s+{NUMBER}%\s*", line)
        if not match:
            raise PowerError(f"unparsed power line: {line.strip()}")
        if words[0] in rows:
            raise PowerError(f"power group {words[0]} reported twice")
        rows[words[0]] = [float(value) for value in match.groups()[1:]]
    missing = [group for group in POWER_GROUPS if group not in rows]
    if missing:
        raise PowerError(f"power report without {', '.join(missing)}")

    for group, (internal, switching, leakage, total) in rows.items():
        if abs(internal + switching + leakage - total) > 1e-5 * max(total, 1e-12):
            raise PowerError(f"power group {group} does not add up")
    groups = sum(values[3] for group, values in rows.items() if group != "Total")
    total = rows["Total"][3]
    if abs(groups - total) > 1e-5 * max(total, 1e-12):
        raise PowerError("power groups do not add up to the total")
    return total


def check_annotation(text, gray_bits=10, cols=N_COLS, segments=GRAY_SEGMENTS):
    """The Gray bus found and driven, and every other pin annotated."""
    def single(pattern, what):
        values = re.findall(pattern, text, re.MULTILINE)
        if len(values) != 1:
            raise PowerError(f"report without exactly one {what}")
        return int(values[0])

    if single(r"^gray_bits (\d+)\s*$", "Gray bit count") != gray_bits:
        raise PowerError("Gray bus of the wrong width")
    if single(r"^gray_latch_pins (\d+)\s*$", "latch pin count") != gray_bits * cols:
        raise PowerError("latch count is not that of the bank")
    drivers = single(r"^gray_drivers (\d+)\s*$", "Gray driver count")
    if drivers != gray_bits * segments:
        raise PowerError(f"{drivers} Gray bus drivers, expected {gray_bits * segments}")
    loads = re.findall(r"^gray_bus \d+ loads (\d+)\s*$", text, re.MULTILINE)
    if len(loads) != gray_bits or any(int(count) != cols for count in loads):
        raise PowerError("a Gray bit does not reach every column")
    if single(r"^vcd\s+(\d+)\s*$", "annotated pin count") == 0:
        raise PowerError("no pin annotated from the activity dump")

    # only the added drivers' pins may lack activity
    unannotated = single(r"^unannotated\s+(\d+)\s*$", "unannotated pin count")
    listed = re.findall(r"^ (\S+)\s*$", text.split("Unannotated pins:", 1)[-1], re.MULTILINE)
    driver_pins = [pin for pin in listed if re.fullmatch(r"gray_driver_\d+_\d+/[AX]", pin)]
    if unannotated != 2 * drivers or len(driver_pins) != 2 * drivers:
        raise PowerError(f"{unannotated} pins without activity, expected only the "
                         f"{2 * drivers} bus driver pins")
    if re.search(r"^(Warning|Error)", text, re.MULTILINE):
        raise PowerError("OpenSTA reported a warning or an error")


def check_testbench(text):
    """The gate-level row ran over exactly one row and read back every code."""
    lines = re.findall(r"^POWERTB window_ns=(\S+) checked=(\d+) errors=(\d+)\s*$",
                       text, re.MULTILINE)
    if len(lines) != 1:
        raise PowerError("testbench printed no summary")
    window, checked, errors = lines[0]
    if abs(float(window) - ROW_NS) > 1e-3:
        raise PowerError(f"activity window of {window} ns, not one row")
    if int(checked) != N_COLS or int(errors) != 0:
        raise PowerError(f"readout check: {checked} columns read, {errors} errors")


def dump_window_ns(text):
    """Length of the activity dump in ns, checked to have quiet ends.

    The dump opens with $dumpvars and no further change at that time stamp,
    and its last changes are window_mark alone, before the 1 ps to $finish.
    """
    tokens = text.split()

    def statement_end(start):
        end = start
        while end < len(tokens) and tokens[end] != "$end":
            end += 1
        if end == len(tokens):
            raise PowerError(f"activity dump: {tokens[start]} without $end")
        return end

    # header
    scale = mark = None
    position = 0
    while position < len(tokens) and tokens[position] != "$enddefinitions":
        token = tokens[position]
        if not token.startswith("$"):
            raise PowerError(f"activity dump header: unexpected {token}")
        end = statement_end(position)
        if token == "$timescale":
            scale = {"1ps": 1e-3, "1ns": 1.0}.get("".join(tokens[position + 1:end]))
        elif token == "$var" and end - position >= 5 and tokens[position + 4] == "window_mark":
            mark = tokens[position + 3]
        position = end + 1
    if position == len(tokens):
        raise PowerError("activity dump without $enddefinitions")
    if scale is None or mark is None:
        raise PowerError("activity dump without a 1 ps or 1 ns time scale or window_mark")

    # body: time stamps with their changes; $dumpvars holds initial values
    blocks = []
    position = statement_end(position) + 1
    while position < len(tokens):
        token = tokens[position]
        if token.startswith("#"):
            blocks.append([int(token[1:]), []])
        elif token.startswith("$"):
            if token == "$dumpvars" and len(blocks) != 1:
                raise PowerError("activity dump with $dumpvars not at its first time stamp")
            position = statement_end(position)
        elif not blocks:
            raise PowerError(f"activity dump changes before a time stamp: {token}")
        elif token[0] in "bBrR":
            blocks[-1][1].append(token + " " + tokens[position + 1])
            position += 1
        else:
            blocks[-1][1].append(token)
        position += 1

    if len(blocks) < 3:
        raise PowerError("activity dump too short")
    if blocks[0][1]:
        raise PowerError("nets move at the first time stamp of the activity dump")
    if blocks[-1][1] or blocks[-2][1] != ["1" + mark]:
        raise PowerError("activity dump does not end on window_mark alone")
    return (blocks[-2][0] - blocks[0][0]) * scale


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run(command, folder, log_name, env=None):
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w", encoding="utf-8") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env, check=False)
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if status.returncode != 0:
        raise PowerError(f"{command[0]} failed, see {log_path}")
    return text


def build_deck(root, header, netlist):
    parts = ["power over one row: bias_gen, ramp_gen and one column\n",
             header, netlist,
             f".include {os.path.join(os.environ['PDK_ROOT'], trim.STD_CELLS)}\n"]
    for name in LIBRARIES:
        with open(os.path.join(root, name), encoding="utf-8") as handle:
            text = handle.read().replace("$ROOT", root)
        parts.append(text.replace("\n.end\n", "\n"))
    parts.append(trim.trim_ties(TRIM_CODE))
    parts.append(".end\n")
    return "".join(parts)


def transistor_part(root, work, header, netlist):
    if not os.path.exists(os.path.join(root, "build", "rtl", "row_logic")):
        raise PowerError("build/rtl/row_logic is missing (make rtl)")
    folder = os.path.join(work, "deck")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "power.sp"), "w", encoding="utf-8") as handle:
        handle.write(build_deck(root, header, netlist))
    return parse_deck_log(run(["ngspice", "-b", "power.sp"], folder, "run.log"))


def logic_part(root, work, corner):
    if corner not in LIBERTY:
        raise PowerError(f"no Liberty corner for {corner}")
    folder = os.path.join(work, "logic")
    os.makedirs(folder, exist_ok=True)
    library = os.path.join(os.environ["PDK_ROOT"], SC_HD)
    sources = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    if not sources:
        raise PowerError("no RTL under rtl/")
    env = dict(os.environ, TMPDIR="/tmp",
               POWER_RTL=" ".join(sources),
               POWER_NETLIST=os.path.join(folder, "synth.v"),
               POWER_VCD=os.path.join(folder, "power.vcd"),
               POWER_GRAY_LOAD_PF=str(GRAY_LOAD_PF))

    # synthesis and fanout repair at the typical Liberty
    env["POWER_LIBERTY"] = os.path.join(
        library, "lib", f"sky130_fd_sc_hd__{LIBERTY[SYNTH_LIBERTY]}.lib")
    run(["yosys", "-q", "-l", "synth.log", "-c",
         os.path.join(root, "benches", "logic", "power_synth.tcl")], folder, "synth.out", env)
    env.update(POWER_REPAIRED=os.path.join(folder, "logic.v"),
               POWER_TECH_LEF=os.path.join(library, "techlef", "sky130_fd_sc_hd__nom.tlef"),
               POWER_CELL_LEF=os.path.join(library, "lef", "sky130_fd_sc_hd.lef"))
    run(["openroad", "-no_init", "-no_splash", "-exit",
         os.path.join(root, "benches", "logic", "power_repair.tcl")], folder, "repair.log", env)

    # one row of activity
    models = os.path.join(library, "verilog")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "power_tb",
         "-o", "power_tb.vvp", os.path.join(root, "benches", "logic", "power_tb.sv"),
         "logic.v", os.path.join(models, "primitives.v"),
         os.path.join(models, "sky130_fd_sc_hd.v")], folder, "compile.log", env)
    check_testbench(run(["vvp", "-n", "power_tb.vvp"], folder, "sim.log", env))
    with open(os.path.join(folder, "power.vcd"), encoding="ascii", errors="replace") as handle:
        window = dump_window_ns(handle.read())
    if abs(window - ROW_NS) > 1e-3:
        raise PowerError(f"activity dump spans {window} ns, not one row")

    # power at the corner's Liberty
    env["POWER_NETLIST"] = os.path.join(folder, "logic.v")
    env["POWER_LIBERTY"] = os.path.join(
        library, "lib", f"sky130_fd_sc_hd__{LIBERTY[corner]}.lib")
    report = run(["sta", "-no_init", "-no_splash", "-exit",
                  os.path.join(root, "benches", "logic", "power_sta.tcl")],
                 folder, "sta.log", env)
    check_annotation(report)
    return parse_power_report(report)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"power: {name} is not set", file=sys.stderr)
            return 1
    root = os.getcwd()
    work = os.environ["SIGNOFF_DIR"]
    try:
        with open(os.environ["SIGNOFF_HEADER"], encoding="utf-8") as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"], encoding="utf-8") as handle:
            netlist = handle.read()
        vdd = float(os.environ["SIGNOFF_VDD"])
        with ThreadPoolExecutor(max_workers=2) as pool:
            deck = pool.submit(transistor_part, root, work, header, netlist)
            logic = pool.submit(logic_part, root, work, os.environ["SIGNOFF_CORNER"])
            result = figures(deck.result(), logic.result(), vdd)
    except (OSError, ValueError, PowerError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
