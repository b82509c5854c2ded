# col_cmp: decision delay

## 1. Result

`benches/cmp_tran.sp` converts a 0.2 V step with the ramp at 160 mV/us and measures the 50%
crossing of CMPO against the time at which X returns to the level it held after auto-zero. The
following table lists the results (schematic).

| corner | cmp_delay_ns | offset_mv (AZ injection, at the ramp) | supply_ua |
|---|---|---|---|
| tt | 59.7 | -0.96 | 7.30 |
| slow_cold | 61.2 | -0.73 | 7.23 |
| fast_hot | 58.5 | -1.22 | 7.53 |
| fast_hot at 1.62 V | 57.0 | 0.04 | 7.47 |
| slow_cold at 1.98 V | 62.2 | | 7.22 |

## 2. Cause

About 20 ns of the delay is the preamplifier's output pole (gain near 45, XCramp and the output's
own capacitance), kept so that the comparator's noise during the ramp stays band-limited. The
rest is the preamplifier output leaving its low level and cs falling to the output NOR's
threshold, as in the first design (46 ns).

## 3. Effect on the plan

The delay is 9.6 counts against the 5 counts (about 30 ns) that the ramp's lead assumes, so a dark
column lands about 5 codes higher than planned. The LEAD parameter of seq would need about 5 more
counts to keep the dark code at 4.

The spread over the three corners is 2.7 ns, which is 0.43 mV at 160 mV/us. That is above the
0.25 mV which the offset budget allows for delay spread, so this item is unmet. The spread over
corners is common to every column at a given corner. The column-to-column spread, which is what
reaches the fixed-pattern offset, is inside `fpn.column_offset_mv` (0.15 mV sigma at tt).

## 4. Trade against noise

Each variant below differs only in the fixed cap on the output. Delays come from `cmp_tran` at
fast_hot (schematic). Only the 25 fF variant is kept.

| fixed output cap | cmp_delay_ns |
|---|---|
| none | 38.0 |
| 18 fF | 53.6 |
| 25 fF | 58.5 |
| 32 fF | 63.8 |
| 60 fF | 81.9 |

A larger cap narrows the comparator's noise band during the ramp, so noise.cmp_uv falls as the
delay grows.
