# noise: input-referred column noise estimate

## 1. Method

`benches/noise.sp` gives an ESTIMATE. ngspice has no periodic noise analysis and its devices are
silent in transient, so each term comes from .noise of the circuit in its own phase and is
referred to the input at the macro pin. Quantisation (quant_uv, 289 uV) is printed apart and is
not in the total. The following table describes each term.

| figure | circuit in .noise | output | band | referred by |
|---|---|---|---|---|
| az_uv | OTA in unity feedback through the AZ switch, Cs, Cr and wire on X | X | 10 kHz to 10 GHz | C_X/Cs |
| cmp_uv | comparator open loop at its trip point (1 GH chokes close the auto-zero paths at DC) | preamplifier output | 10 kHz to 10 GHz | 1/gain, then C_X/Cs |
| ramp_uv | ramp_gen ramping, with the ramp benches' bias (bias_gen, trim code 16) and the 256-column load | RAMP | 1 Hz to 10 GHz, double-sampled | 1 (Cr = Cs) |
| line_uv | sink biased from bias_gen over 14 mm of wire with the other 255 sinks on VBN and VCAS, panel line, bump, pad | COL | 1 Hz to 10 GHz, double-sampled | 1 |
| bias_uv | kT/C of one hold cap times the share that the auto-zero loop has not followed 100 ns after SMP opens | | all | C_X/Cs |

C_X/Cs is the ratio of the preamplifier's gain from VREFH to its gain from COL at the trip point
(2.03 to 2.05). The held biases reach the comparators from noiseless sources, since a hold cap
keeps a frozen sample after SMP opens. The pixel is outside the column's noise, so its follower is
a noiseless 10 kohm source.

### 1.1 Double sampling of COL and RAMP

The code is set by the change of COL and of RAMP between the instant AZ opens (count 504) and the
decision (count 704 + code). A noise voltage with one-sided density S(f) at COL or RAMP therefore
reaches the code with the variance

    var(T) = integral of S(f) * 4 sin^2(pi f T) df,    T = (200 + code) * 6.25 ns

which is the difference transfer |1 - exp(-j 2 pi f T)|^2. Noise well below 1/T cancels, and
noise well above it counts twice, once for each sample. While the ramp runs, IRAMP flows into
C_int, so its noise reaches RAMP as i_n/(2 pi f C_int) and the weight turns it into the charge
that IRAMP noise adds over T. In the ramping circuit the DC path across C_int is a 10 TH choke,
which is open down to 10 mHz, so this holds over the whole band.

The spectra are taken from 1 Hz to 10 GHz at 50 points a decade. Each bin takes its mean density
times the exact integral of the weight over the bin, 2(f2 - f1) - (sin 2 pi f2 T - sin 2 pi f1 T)/(pi T),
so the weight needs no fine grid where it oscillates. The deck evaluates T for codes 4, 512 and
1023 (1.275, 4.45 and 7.644 us), prints each (ramp_dark_uv, ramp_mid_uv, ramp_full_uv and the
same for the line), and keeps the largest as ramp_uv and line_uv.

IRAMP noise is integrated over the whole of T, although the ramp only integrates from RRST off
(count 680), so the ramp term errs high, most at dark. The AZ instant falls while the ramp is in
reset, and only the decision falls while it ramps. Above 1/T the two samples are independent,
and the ramping spectrum stands for both. The deck prints both modes' noise above 100 kHz
(ramp_run_hf_uv, ramp_reset_hf_uv) to show that they agree. No comparator band is applied to
COL or RAMP, which also errs high for their noise above a few MHz.

The auto-zero sample (az_uv) is white over the loop's band and taken once, and the comparator
term (cmp_uv) is integrated over its own band, both from 10 kHz as before.

## 2. Results

The following figures come from `signoff sim` of benches/noise.sp on the schematic, with ramp_gen
and col_cmp as of commit 1d2bcbe, in uV rms at the input.

| figure | tt | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| az_uv | 226 | 168 | 269 | 290 |
| cmp_uv | 154 | 128 | 189 | 130 |
| ramp_dark_uv | 415 | 378 | 432 | |
| ramp_mid_uv | 580 | 542 | 593 | |
| ramp_full_uv (ramp_uv) | 776 | 736 | 789 | 85 |
| ramp_quiet_uv (ramp_gen alone) | 181 | 165 | 200 | |
| ramp_run_hf_uv | 273 | 247 | 285 | |
| ramp_reset_hf_uv | 267 | 241 | 276 | |
| line_dark_uv | 157 | 161 | 153 | |
| line_full_uv (line_uv) | 215 | 227 | 201 | 60 |
| bias_uv | 14 | 16 | 18 | 30 |
| input_noise_uv | 850 | 799 | 878 | limit 400 |

The row is missed at every corner. The largest term is the ramp at full scale, and it grows with
T, because the flicker noise of IRAMP integrates into a slope error. With a 10 kHz lower limit
and no weighting the same deck had given 662 uV at tt (ramp 578, line 171). The line term had
then been taken from a bench copy of the VBN branch fed by an ideal current source, which left
out the noise that bias_gen's own mirrors put on VBN. With the sink biased from bias_gen as in
the bank it is 215 uV at tt, against 171 uV from the bench copy.

## 3. Causes of the miss

**Ramp.** Per-device spectra at tt and T = 7.644 us show the flicker noise of bias_gen's IREF
input device (Min, 486 uV) and its copy for the DAC master (Mcopy, 457 uV) as the largest
sources. Both are 2.3 um2 nfet_01v8, and their noise reaches IRAMP one to one. Next come VRS
and its sources: Mlevel (227 uV), the copy for the bias master (Mcopy2, 203 uV), XRtop (104 uV)
and Mplev (85 uV). With quiet references ramp_gen alone gives 165 to 200 uV, led by the thermal
noise of its output-stage sink (98 uV), the ramp load's wire (81 uV) and its input pair (63 uV
each), most of it above 1 MHz.

**Line.** With the bench copy of the VBN branch, its diode (125 uV) and the sink's source device
(87 uV), both nfet_01v8 W=2 L=2, led. bias_gen adds the noise of its pbias mirror on VBN. The
panel line's own resistors give 77 uV together, mostly the section next to the bump.
