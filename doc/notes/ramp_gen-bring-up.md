# ramp_gen: design and bring-up

## 1. Design

The trimmed current IRAMP is integrated on C_int (20 pF, four 5 pF cap_mim_m3_1
units) placed from RAMP back to the inverting input of a two-stage Miller
amplifier. The first stage is an NMOS pair (W=40 L=2) with a 10 uA tail mirrored
from VB_OP and an LVT PMOS mirror. The second stage is an LVT PMOS common source
(W=160 L=1) on a 100 uA NMOS sink (W=960 L=3). The sink is biased from a local
5 uA diode at an eighth of the current density of the VB_OP diode, so that it
stays saturated with RAMP at 0.15 V. Compensation is Cc = 4 pF (MIM) in series
with Rz of about 7 kohm (res_high_po). A transmission gate shorts C_int while
RRST is high, and two more select VRS_AZ (PED low) or VRS (PED high) for the
non-inverting input. Every gate is driven by the block's own inverters.

The ports and their levels are listed below.

| Port   | Meaning                                         | DC level |
|--------|-------------------------------------------------|----------|
| IRAMP  | summing node, the trimmed current flows in      | VRS + 11 mV while ramping, about VRS in reset |
| VRS    | ramp start reference                            | 1.20 V |
| VRS_AZ | reference during auto-zero                      | 1.184 V |
| RRST   | reset, high shorts C_int                        | logic |
| RRSTB  | complement of RRST                              | logic |
| PED    | high selects VRS, low selects VRS_AZ            | logic |
| VB_OP  | gate of a diode nfet_01v8 W=4 L=1 at 10 uA      | 0.68-0.76 V |
| RAMP   | ramp output to the 256 columns                  | reference - 5 to 12 mV in reset, then falls at 160 mV/us |
| VDD    | analog supply                                   | 1.62-1.98 V |
| VSS    | analog ground                                   | 0 V |

## 2. Results

The testbenches are benches/ramp_stb.sp and benches/ramp_tran.sp, with the
bench bias and column load in benches/lib/ramp_bias.spice. The loop gain is
taken at the gate of XMinm by Middlebrook's double injection, in two
reset cases (X held by auto-zero, 51 pF of Cr; X floating) and three ramping
cases (RAMP at 1.15, 0.675 and 0.15 V). A known two-pole loop beside them is
measured with the same probe, and its phase margin must match the closed-form
answer within 0.5 deg (it reads -0.015 deg). The table below gives the
schematic figures at each corner.

| Figure                       | tt     | slow_cold | fast_hot |
|------------------------------|--------|-----------|----------|
| phase_margin_deg             | 74.5   | 82.5      | 67.4     |
| pm_reset_deg                 | 74.5   | 82.5      | 67.4     |
| pm_ramp_deg                  | 81.9   | 88.8      | 75.1     |
| ugf_reset_mhz                | 2.88   | 2.95      | 2.82     |
| ugf_ramp_mhz                 | 3.03   | 3.38      | 3.29     |
| dc_gain_db (ramp span, min)  | 67.6   | 68.5      | 63.9     |
| slope_mv_per_us (3.2 uA)     | 162.9  | 144.8     | 184.6    |
| start_v                      | 1.193  | 1.189     | 1.195    |
| end_v                        | 0.133  | 0.247     | 0.015    |
| max_dev_mv                   | 0.62   | 0.08      | 19.4     |
| supply_ua (ramping)          | 112.0  | 103.5     | 115.7    |
| reset_supply_ua              | 123.6  | 114.1     | 131.8    |
| trimmed_slope_mv_per_us      | 159.9  | 159.3     | 160.5    |
| trimmed_end_v                | 0.152  | 0.151     | 0.152    |
| trimmed_max_dev_mv           | 0.40   | 0.29      | 0.62     |

The slope is printed as a positive rate of fall. At 3.2 uA the slope follows the
MIM corner (C_int +11.5% at slow_cold, -11% at fast_hot), so at fast_hot the
untrimmed ramp reaches the bottom rail before 6.55 us and max_dev_mv there
measures the clipping. The trimmed copy sets the current for exactly
160 mV/us on the corner's C_int. Its deviation is largest in the last 300 ns of
the span, where the output stage's gain falls with RAMP near 0.15 V. The
crossings fast_hot at 1.62 V (phase margin 67.1 deg, trimmed deviation 0.62 mV)
and slow_cold at 1.98 V (83.7 deg, 0.31 mV) were run once. Opposite process and
passive corners were not run.

## 3. Failures met

**Input pair in triode.** With a standard pfet_01v8 mirror (W=4 L=2 at 5 uA)
the mirror diode needed Vsg = 1.28 V at tt, so its drain sat at 0.52 V, level
with the tail, and the loop gain read 31 dB (ramp_stb at tt). The mirror and the
output PMOS are now pfet_01v8_lvt, which puts the mirror node at 1.03 V at tt and
0.72 V at slow_cold.

**Wrong crossing in the ramping loop gain.** The choke that gives C_int its DC
path resonates with C_int, and with 1 MH the notch at 35 Hz was taken as the
unity-gain crossing (ugf of 34 Hz, ramp_stb at tt). The choke is now 10 kH and the
crossing is the last falling one.

**Ramp bends at the bottom of the span.** The first sink (W=40 L=1 straight
from VB_OP) left saturation near 0.15 V and the end of the span deviated by
3.4 mV (ramp_tran at tt). The deviation follows the output stage's gain, which
sets how fast n1 must move and so how much of the Cc current changes. The sink
now runs at an eighth of the current density with L = 3, and the output PMOS
has four times the W/L, which brought the end deviation to about 0.6 mV.

**Start transient.** With Cc = 6.7 pF the unity-gain frequency was 2.1 MHz,
and 150 ns after RRST falls the ramp was still 1.2 mV off its line (ramp_tran
at tt). Cc is now 4 pF and Rz was raised to about 7 kohm to keep the phase
margin, which left the start error at about 0.3 mV.

**Sink out of the model's range.** A single sink of W=1200 exceeds the
1.01 mm width limit of the nfet_01v8 model bins when ngspice runs without the
HSPICE compatibility mode. The sink is now W=960.

**ngspice shell lines.** The stability bench edits its netlist with sed through
ngspice's `shell`, which drops quotes, turns commas into spaces and treats `>`
as its own redirection. The sed scripts therefore use no spaces, commas or
redirections, and edit copies in place.

## 4. Open items

The bench ramp_tran is not listed in signoff/reaslope.toml, and the figures
above came from a private configuration that lists both benches. The stability
bench depends on signoff's run folder holding cells.spice and run.sp.
