# row_logic: a comparator rise counted twice

## 1. Failing case

The sign-off run of 45d6ef4 refused trim conversions at slow_cold and fast_hot, each with a column
that "fired twice", and the row bench at slow_cold later printed `rises 2` for one column of the
power-up row. The waveform of that column (row deck, slow_cold, saved once and not kept) shows a
single clean rise of CMPO after the ramp's start and no fall.

## 2. Cause

CMPO reaches the logic through an adc_bridge with thresholds of 0.80 and 0.82 V, which outputs an
unknown state between them. When a time step lands inside that band, the logic sees 0, x, 1. In
Verilog both 0 to x and x to 1 are positive edges, so `always @(posedge cmpo)` counted two rises.
The product's latch is not affected, since its first edge closes it either way.

## 3. Fix

benches/logic/row_logic.sv counts an edge only when CMPO is 1 after it (commit d2138b3).
tests/test_row_logic.py runs tests/cases/row_logic_tb.sv in Icarus and checks a rise through x
(1), two clean rises (2), a glitch to x and back (0), a rise before the ramp (not counted) and
silent columns (0). The same bench without the fix counts 2 for the rise through x and 1 for the
glitch.
