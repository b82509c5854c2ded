# ramp_gen: design and bring-up

## 1. Design

The trimmed current IRAMP is integrated on C_int (20 pF, four 5 pF cap_mim_m3_1 units) placed
from RAMP back to the inverting input of a two-stage Miller amplifier. The first stage is an
NMOS pair with a tail mirrored from VB_OP and an LVT PMOS mirror (20 uA since commit 79c5c04,
doc/notes/noise-ramp-margin.md). The second
stage is an LVT PMOS common source (W=160 L=1) on a 100 uA NMOS sink (W=960 L=3). The sink is
biased from a local 5 uA diode at an eighth of the current density of the VB_OP diode, so that
it stays saturated near the bottom of the span. Compensation is a MIM Cc in series with a
res_high_po Rz (8 pF and half the Rz since commit 79c5c04, for the same crossover). A transmission gate shorts C_int while RRST is high, and two
more select VRS_AZ (PED low) or VRS (PED high) for the non-inverting input. Every gate is
driven by the block's own inverters.

The lead from IRAMP to the inverting gate passes through Rtest, a 1 um link of
res_generic_m1 (about 1 ohm). It is the loop's test point: the stability testbench opens it
and injects across its two ends, so the netlist is simulated exactly as it is drawn.

The ports and their levels are listed below.

| Port   | Function                                      | Level |
|--------|-----------------------------------------------|-------|
| IRAMP  | summing node, the trimmed current flows in    | about VRS |
| VRS    | ramp start reference                          | 1.25 V at tt  |
| VRS_AZ | reference during auto-zero                    | VRS - 16 mV |
| RRST   | reset, high shorts C_int                      | logic |
| RRSTB  | complement of RRST                            | logic |
| PED    | high selects VRS, low selects VRS_AZ          | logic |
| VB_OP  | gate of a diode nfet_01v8 W=4 L=1 at 10 uA    | bias |
| RAMP   | ramp to the 256 columns                       | falls at 160 mV/us from VRS |
| VDD    | analog supply                                 | 1.62 to 1.98 V |
| VSS    | analog ground                                 | 0 V |

## 2. Testbenches

Both testbenches bias ramp_gen from bias_gen at trim code 16, fed from the board reference
(board_iref, 10 uA from 1 Mohm and 2 pF). benches/lib/ramp_bias.spice holds this bias and the
column load: 256 Cr units on 14 mm of wire (700 ohm, 2.8 pF) in four sections, with X held to
ground during auto-zero or floating on Cs and the comparator input after it.

benches/ramp_stb.sp opens Rtest with `alter` and bridges it with a voltage probe. The loop gain
comes from voltage and current injection (Tian's combination) in two reset cases (X held,
X floating) and three ramping cases (RAMP at VRS - 0.05 V, VRS - 0.525 V and VRS - 1.05 V, the
bottom of the span). A 10 kH choke with a level shift sets the ramping operating point and is
open around the crossover. phase_margin_deg is the worse of reset and ramping. A known two-pole
loop beside them is measured the same way, and the margin is set to 0 when its error exceeds
0.5 degrees or when a test point did not open.

benches/ramp_tran.sp runs one row from count 0 with PED, RRST, RRSTB and the trim bits driven by
sky130_fd_sc_hd__buf_2 cells and the supply fed through 1 ohm and 1 nH to 1 nF. PED rises at
count 512 and RRST falls at count 680. The line is fitted over counts 704 to 1727.
A second run uses the trim code that brings the first run's slope nearest 160 mV/us
(about 1.3 % a code), as the trim would at that corner.

## 3. Results

The following table gives the schematic figures of ramp_stb at each corner.

| Figure               | tt     | slow_cold | fast_hot |
|----------------------|--------|-----------|----------|
| phase_margin_deg     | 72.9   | 80.1      | 66.0     |
| pm_reset_held_deg    | 72.9   | 80.1      | 66.0     |
| pm_reset_float_deg   | 82.1   | 89.5      | 74.7     |
| pm_ramp_deg          | 80.3   | 87.0      | 74.5     |
| ugf_reset_mhz        | 2.81   | 2.87      | 2.75     |
| ugf_ramp_mhz         | 3.21   | 3.50      | 3.24     |
| dc_gain_db           | 70.8   | 69.9      | 63.5     |
| reset_level_v        | 1.249  | 1.297     | 1.193    |
| ramp_bottom_v        | 0.205  | 0.254     | 0.148    |
| probe_error_deg      | -0.015 | -0.015    | -0.015   |

The worst margin is always in reset with X held, where 51 pF of Cr loads RAMP directly. The
specification's limit of 55 degrees is met at every corner. dc_gain_db is the lowest loop
gain of the three ramping cases.

The following table gives the schematic figures of ramp_tran at each corner.

| Figure                   | tt     | slow_cold | fast_hot |
|--------------------------|--------|-----------|----------|
| slope_mv_per_us          | 160.52 | 142.73    | 181.55   |
| start_v                  | 1.249  | 1.297     | 1.193    |
| end_v                    | 0.204  | 0.368     | 0.024    |
| max_dev_mv               | 0.44   | 0.22      | 14.0     |
| supply_ua                | 114.1  | 104.7     | 119.1    |
| reset_supply_ua          | 124.9  | 115.0     | 133.9    |
| bias_supply_ua           | 68.0   | 66.8      | 69.2     |
| ramp_bias_uw             | 328    | 278       | 373      |
| trimmed_code             | 16     | 25        | 7        |
| trimmed_slope_mv_per_us  | 160.52 | 159.19    | 161.07   |
| trimmed_end_v            | 0.204  | 0.260     | 0.145    |
| trimmed_max_dev_mv       | 0.44   | 0.26      | 0.70     |

The slope at code 16 follows the MIM corner (C_int high at slow_cold, low at fast_hot). At
fast_hot the untrimmed ramp reaches the bottom rail before count 1727, so max_dev_mv there
measures the clipping. Ramp and bias draw 328 uW at tt, inside the 400 uW of the
specification, and the ramp amplifier alone 114 uA while counting (125 uA in reset).

## 4. Span and headroom

The ramp must fall through 24 + 1024 counts, 1.048 V at 160 mV/us, from VRS. The trimmed
ramp ends at 0.204 V at tt, 0.260 V at slow_cold and 0.145 V at fast_hot, with a loop gain of
at least 63.5 dB at the bottom of the span (ramp_stb). Because VRS is 1.297 V at slow_cold,
the 0.15 V floor itself is not reached at 1.62 V there. To check it, ramp_stb was run once at
slow_cold with the level shifts of the middle and bottom cases set to 1.18 V and 1.15 V (RAMP
at 0.124 V and 0.154 V). The loop gain read 65.5 dB and 68.3 dB. That variant of the deck was
not kept.

An untrimmed ramp up to 20 % steep falls 1.258 V over the same counts and cannot stay above the
floor. From VRS = 1.25 V it reaches 0.15 V after about 920 counts of 1.2 mV, near code 900,
so inputs up to about 0.89 V convert before it clips. The untrimmed bench levels stop at
0.8 V, which stays inside. The fast_hot run at code 16 (181.6 mV/us, 13.5 % steep) shows this
clipping.

## 5. Failures met

**Input pair in triode.** With a standard pfet_01v8 mirror (W=4 L=2 at 5 uA) the mirror diode
needed about 1.28 V of Vsg at tt, so its drain sat level with the tail and the loop gain
fell to about 31 dB. The mirror and the output PMOS are now pfet_01v8_lvt.

**Wrong crossing in the ramping loop gain.** The choke that gives C_int its DC path resonates
with C_int. With 1 MH the notch at 35 Hz was taken as the crossover. The choke is now 10 kH
and the crossover is the last falling one.

**Ramp bends at the bottom of the span.** A first sink (W=40 L=1 straight from VB_OP) left
saturation near 0.15 V and the end of the span deviated by several mV at tt. The sink now runs
at an eighth of the current density with L = 3, and the output PMOS has four times the W/L.

**Start transient.** With Cc = 6.7 pF the crossover was near 2 MHz and the ramp was still
more than 1 mV off its line 150 ns after RRST fell. Cc is now 4 pF and Rz was raised to about
7 kohm to keep the margin.

**Sink out of the model's range.** A single sink of W=1200 exceeds the width limit of the
nfet_01v8 model bins. The sink is now W=960.

**Span bottom at fast_hot.** With VRS at 1.137 V the trimmed ramp reached 0.092 V and bent by
up to 2 mV. VRS was raised in bias_gen. See ramp_gen-span-bottom.md.

**Loop break by editing the netlist.** The first stability testbench split the inverting gate
by copying and editing the simulated netlist from inside ngspice, so the cell under test was
not the one in the repository. Rtest now provides the break inside the cell.

## 6. Not run

The crossings fast_hot at 1.62 V and slow_cold at 1.98 V, and opposite process and passive
corners, were not run with these testbenches. No mismatch samples were run.
