# noise: input-referred column noise estimate

## 1. Method

`benches/noise.sp` gives an ESTIMATE. ngspice has no periodic noise analysis and its devices are
silent in transient, so each term comes from .noise of the circuit in its own phase, integrated
from 10 kHz upward, and is referred to the input at the macro pin. The lower limit stands for the
first difference between auto-zero and the decision, at most 7.65 us apart, which removes slower
noise. The following table describes each term.

| figure | circuit in .noise | output | referred by |
|---|---|---|---|
| az_uv | OTA in unity feedback through the AZ switch, Cs, Cr and wire on X | X | C_X/Cs |
| cmp_uv | comparator open loop at its trip point (1 GH chokes close the auto-zero paths at DC) | preamplifier output | 1/gain, then C_X/Cs |
| ramp_uv | ramp_gen with the ramp benches' bias (bias_gen) and the 256-column load, ramping and in reset | RAMP | 1 (Cr = Cs), the two in RSS |
| line_uv | sink with its VBN branch and the 23 pF of the bank's VBN load, panel line, bump, pad | COL | square root of 2 (sampled at AZ and at the decision) |
| bias_uv | kT/C of one hold cap (R and MIM over all frequencies) times the share that the auto-zero loop has not followed 100 ns after SMP opens | | C_X/Cs |

C_X/Cs is the ratio of the preamplifier's gain from VREFH to its gain from COL at the trip point
(2.03 to 2.05). The held biases reach the comparators from noiseless sources, since a hold cap
keeps a frozen sample after SMP opens. The pixel is outside the column's noise, so its follower is
a noiseless 10 kohm source. Quantisation (quant_uv, 289 uV) is printed apart and is not in the
total. The comparator's gain stage only narrows the band further, so cmp_uv errs high.

The res_high_po resistors in these paths (ramp_gen's Rz, bias_gen's dividers) make noise in
.noise. No res_xhigh_po is in them. The g5v0d10v5 devices in them are saturated cascodes or off.

## 2. Results

The following figures come from the schematic, in uV rms at the input.

| figure | tt | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| az_uv | 226 | 168 | 269 | 290 |
| cmp_uv | 154 | 128 | 189 | 130 |
| ramp_uv | 578 | 540 | 589 | 85 |
| ramp_quiet_uv (ramp_gen alone, ramping) | 128 | 117 | 142 | |
| line_uv | 171 | 158 | 175 | 60 |
| bias_uv | 14 | 16 | 18 | 30 |
| input_noise_uv | 662 | 601 | 697 | limit 400 |

The row is missed at every corner. The comparator's own terms (az_uv and cmp_uv) come to 273,
212 and 329 uV, inside the 348 uV budget as a pair but with cmp_uv above its share at fast_hot.

## 3. Causes of the miss

**Ramp.** Flicker noise of bias_gen's small mirror devices (the IREF input device and its copy)
reaches IRAMP and VRS, and the integrator turns IRAMP noise into a ramp error that grows with
time. With quiet references ramp_gen alone gives 117 to 142 uV, still above the 85 uV share, led
by its output-stage sink and input pair.

**Line.** The VBN branch and the sink's source device are small-area nfet_01v8, whose flicker
noise dominates COL above 10 kHz.

Both terms fall steeply with the lower limit of the integration, so they are the least certain
part of the estimate. They belong to bias_gen, ramp_gen and col_sink, not to the comparator.
