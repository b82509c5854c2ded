# power: the first row after power-up

## 1. Failing case

With the mean taken over the first row after power-up (count 40 of row 1 to count 40 of
row 2), the power bench read bias_gen at 95.0 uA and the column at 4.84 uA (tt, schematic).
The column's 512 mV input converted at code 411 in that row, against 508 in the rows after it.
The following table gives the mean supply currents of each row, from one run of the deck
extended to four rows (tt, schematic).

| Row | Column (uA) | ramp_gen (uA) | bias_gen (uA) |
|-----|-------------|---------------|---------------|
| 1   | 4.84        | 120.9         | 95.0          |
| 2   | 6.83        | 122.7         | 69.0          |
| 3   | 7.24        | 122.7         | 68.4          |
| 4   | 7.32        | 122.7         | 68.3          |

## 2. Cause

The 255 columns' hold capacitors start at 0 V. In the first row the bias line followers charge
them (about 0.5 pF a column and line to 0.7 to 0.9 V), which bias_gen's supply carries and no
later row repeats. The column's own held biases reach their level only late in the first
sample and fall about 3.4 mV and 0.7 mV short in the next two, so its tail current, and with
it the column's supply current, is low at first. The column sink's bias (VBN, with 35 pF of
sink gates) is still rising during the first row, which moves COL and with it the first
row's code.

## 3. Fix

The deck runs three rows and takes the mean over the third, from its count 40 to count 40 of
the fourth (`benches/lib/power_row.spice`). Its column figure sits about 1.5% below the
settled value. The deck prints the column's crossing count in the measured row, and
`tools/power.py` refuses a count outside 400 to 640 for the 512 mV input.
