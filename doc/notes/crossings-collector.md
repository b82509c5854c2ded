# crossings: figure lines shortened by signoff

## 1. Failing case

The first run of `make crossings` with the ten block benches at the ten crossings (clean clone of
commit 5e59bf5, schematic) reported 22 of its 100 runs as failed. Twenty were the bias and
ramp_stb runs, at every crossing, whose figure line crossings/collect.py could not read. Their
decks had run and every row they feed was met.

## 2. Cause

signoff prints the first thirty figures of a run on its line and ends with
"and N more" (13 more for bias, 3 more for ramp_stb). The collector took its figures from that
line alone and refused the last item, "pin_ua=9.1266 and 13 more".

## 3. Fix

Since commit 3b725e5 the collector takes a run's figures from the "name = number" lines of the
deck's own log under the run folder, and accepts them only if every figure on signoff's line is
among them with the same value and their count is the shown count plus N. A run without a deck
log fails. tests/test_crossings.py covers a shortened line, a shown value that differs from the
log and a log one figure short. signoff sim also ends with status 1 when a row is not met, so
since commit ad8fce8 such a run keeps its rows, and only a non-zero status with every row met fails
the run. The following table gives the collector's count on the same run folders at each commit.

| Collector at | Runs | Failed | Rows judged | Rows not met |
|--------------|------|--------|-------------|--------------|
| 5e59bf5      | 100  | 22     | 108         | 0            |
| 3b725e5      | 100  | 2      | 128         | 0            |
| ad8fce8      | 100  | 0      | 130         | 2            |

## 4. Still open

The two rows not met are hold_droop at ss_hv_cold and ff_hv_cold. The droop bench printed
vrefh_droop_mv = 0.0013 and 0.0004 there, and signoff leaves the row unmeasured (exit status 1)
because a figure that far below its lone limit of 0.05 mV looks as if it lacked its unit's
prefix. The value is a real droop in mV, so the droop bench's entry in
signoff/reaslope.toml needs `as_printed = ["vrefh_droop_mv"]`.
