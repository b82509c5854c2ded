# col_cmp: decision delay

## 1. Result

`benches/cmp_tran.sp` converts a 0.2 V step with the ramp at 160 mV/us and measures CMPO's
50% crossing against the time at which X returns to the level it held after auto-zero. The
following table lists the results.

| corner | delay (ns) | offset at the ramp (mV) | supply (uA) |
|---|---|---|---|
| tt | 46.2 | -0.45 | 6.73 |
| slow_cold | 45.8 | -0.36 | 6.64 |
| fast_hot | 46.4 | -0.52 | 6.99 |

The delay is 7.4 counts against the 5 counts (about 30 ns) assumed for the ramp's lead, so a
dark column lands about 2 codes higher. It varies by 0.6 ns over the corners, and a 0.8 V step gives the same delay within 0.05 ns.

## 2. Cause

Before the crossing the preamplifier output rests near its tail node and the gain stage's
output at VDD. About half of the delay is the preamplifier output swinging back to its
auto-zero level (its output node carries the drain of the wide input device), and the rest is
cs falling from VDD to the NOR's threshold. Smaller coupling, M5, MC, MD and load devices each
moved the delay by less than 2 ns. A slower decision also narrows the noise bandwidth of the
comparator, so the noise budget's 30 ns term is conservative.
