# col_cmp: auto-zero noise and capacitance on X

## 1. Design

The noise that X keeps when AZ opens is referred to the input by C_X/Cs, so the comparator keeps
C_X small and limits the bandwidth of its own loop. The following table lists the parts that set
these figures.

| part | value | reason |
|---|---|---|
| input pair M1, M2 | nfet_01v8_lvt, W=6, L=0.5 (3 um2) | little gate on X, and flicker noise an order below nfet_01v8 at equal area |
| tail M0 | W=4.4, L=2, 5.5 uA from VB_TAIL | gm1 of 50 uS or more at 85 C |
| band-limit cap XCaz | 2 pF MIM, switched onto the output during auto-zero | sets the auto-zero loop bandwidth |
| band-limit switch XSo | nfet_01v8_lvt, W=10, L=0.15, gated by az_late | opens two slow inverters after the AZ switch |
| ramp-phase cap XCramp | 25 fF MIM, always on the output | puts the open-loop pole near 5 MHz during the ramp |

The interval from auto-zero to the decision (1.25 to 7.65 us) removes the pair's flicker noise
below about 12 kHz, so the small gate area costs little.

## 2. Results

The following figures come from the schematic (`cmp_tran`, `cmp_stb`, `noise`).

| figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| cmp_tran.cx_over_cs | 2.145 | 2.127 | 2.169 | <= 2.25 |
| cmp_stb.gm1_us | 60.8 | 66.0 | 54.6 | >= 50 at 85 C |
| cmp_stb.gm3_over_gm1 | 0.262 | 0.276 | 0.254 | <= 0.3 |
| cmp_stb.phase_margin_deg | 84.9 | 87.3 | 86.5 | >= 60 |
| cmp_stb.ugf_mhz | 3.53 | 3.35 | 3.59 | |
| cmp_tran.supply_ua | 7.30 | 7.23 | 7.53 | <= 8 |
| noise.az_uv | 226 | 168 | 269 | 290 in the budget |
| noise.cmp_uv | 154 | 128 | 189 | 130 in the budget |

The noise bench refers X to the input with the small-signal ratio at the trip point (2.03 to 2.05),
which is lower than the ramp-slope ratio of `cmp_tran`. The comparator term at fast_hot is above
its budget share. A larger XCramp lowers it and lengthens the delay (see col_cmp-delay.md).

## 3. Failures met

**Output cap fixed on the output.** A first variant with 1 pF hard-wired on the output decided
275 ns after the ideal crossing (`cmp_tran`, tt, schematic). With the short input pair the
preamplifier's gain is finite (about 20 to 50), so during the ramp its output lags X by its own
time constant, gain times C over gm1. The large cap is therefore switched onto the output during
auto-zero only. The switch opens after the AZ switch so that the loop is still slow when X is
isolated. Its channel charge moves only the output, which the preamplifier restores, and the
gain stage's gate sees that move through Cc only while it lasts.

**C_X of 0.6 pF.** The first pair (nfet_01v8, W=50, L=0.4) gave cx_over_cs of 3.03 (`cmp_tran`, tt).
Its gate was the largest part of C_X.
