# power: the first row after power-up

## 1. Failing case

With the mean taken over the first row after power-up (count 40 of row 1 to count 40 of
row 2), the power bench read bias_gen at 95.0 uA and the column at 4.84 uA (tt, schematic),
26.6 uA more and 2.4 uA less than in the third row. The following table gives the mean
supply currents of each row, from one run of the deck extended to four rows (tt, schematic).

| Row | Column (uA) | ramp_gen (uA) | bias_gen (uA) |
|-----|-------------|---------------|---------------|
| 1   | 4.84        | 120.9         | 95.0          |
| 2   | 6.83        | 122.7         | 69.0          |
| 3   | 7.24        | 122.7         | 68.4          |
| 4   | 7.32        | 122.7         | 68.3          |

## 2. Cause

The 255 columns' hold capacitors start at 0 V. In the first row the bias line followers charge
them (0.5 pF a column on each of three lines, to 0.7 to 0.9 V, about 290 pC), which
bias_gen's supply carries and no later row repeats. Each sample also pulls the lines down,
and they have not recovered when SMP opens. At tt the column's held tail bias falls short of
its line by 22 mV, 4.0 mV and 0.8 mV in rows 1 to 3, so its tail current, and with it the
column's supply current, is low in the first rows.

## 3. Fix

The deck runs three rows and takes the mean over the third, from its count 40 to count 40 of
the fourth (`benches/lib/power_row.spice`). Its column figure sits about 1.5% below the
settled value. The deck prints the column's crossing count in the measured row, and
`tools/power.py` refuses a count outside 400 to 640 for the 512 mV input.
