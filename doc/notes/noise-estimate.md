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
which is open down to 10 mHz, so this holds over the whole band. The flicker noise of IRAMP
integrated over T grows with T and only logarithmically with the lower limit, which is taken
at 1 Hz.

The spectra are taken from 1 Hz to 10 GHz at 50 points a decade. Each bin takes its mean density
times the exact integral of the weight over the bin, 2(f2 - f1) - (sin 2 pi f2 T - sin 2 pi f1 T)/(pi T),
so the weight needs no fine grid where it oscillates. The deck evaluates T for codes 4, 512 and
1023 (1.275, 4.45 and 7.644 us), prints each (ramp_dark_uv, ramp_mid_uv, ramp_full_uv and the
same for the line), and keeps the largest as ramp_uv and line_uv.

### 1.2 Where the estimate errs high

IRAMP noise is integrated over the whole of T, although the ramp only integrates from RRST off
(count 680), so the ramp term errs high, most at dark. The AZ instant falls while the ramp is in
reset, and only the decision falls while it ramps. Above 1/T the two samples are independent,
and the ramping spectrum stands for both. The deck prints both modes' noise above 100 kHz
(ramp_run_hf_uv, ramp_reset_hf_uv), which agree within 6%. No band is applied to COL or RAMP,
although the auto-zero loop (f3db_mhz, 3.6 to 4.0 MHz) and the preamplifier limit what either
sample sees, so their noise above a few MHz is counted in full.

The auto-zero sample (az_uv) is white over the loop's band and taken once, and the comparator
term (cmp_uv) is integrated over its own band, both from 10 kHz.

## 2. Results

The following figures come from `signoff sim` of benches/noise.sp on the schematic at commit
3faa0cd (ramp_gen as of 9a25b59, col_cmp as of d0e14be), in uV rms at the input.

| figure | tt | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| az_uv | 226 | 168 | 269 | 290 |
| cmp_uv | 154 | 128 | 189 | 130 |
| ramp_dark_uv | 191 | 173 | 212 | |
| ramp_mid_uv | 212 | 192 | 235 | |
| ramp_full_uv (ramp_uv) | 233 | 212 | 257 | 85 |
| ramp_quiet_uv (ramp_gen alone) | 181 | 165 | 200 | |
| ramp_run_hf_uv | 133 | 121 | 148 | |
| ramp_reset_hf_uv | 127 | 115 | 141 | |
| line_dark_uv | 104 | 99 | 111 | |
| line_mid_uv | 115 | 112 | 120 | |
| line_full_uv (line_uv) | 120 | 117 | 124 | 60 |
| bias_uv | 14 | 16 | 18 | 30 |
| input_noise_uv | 379 | 322 | 436 | limit 400 |

The row is met at tt and slow_cold and missed at fast_hot by 36 uV. At fast_hot with the supply
at 1.62 V, run once, input_noise_uv read 434. The ramp and line terms remain above their shares
at every corner.

Before the noise work on bias_gen and col_sink (commit 0009461, same method), the deck gave
850, 799 and 878 uV, with ramp_uv at 776, 736 and 789 uV and line_uv at 215, 227 and 201 uV.
With the earlier method (10 kHz lower limit, no weighting) and the line biased from an ideal
bench branch, it had given 662 uV at tt.

## 3. Sources

The breakdown below comes from a variant of benches/noise.sp that asks .noise for per-device
spectra and weights each as in section 1.1 (tt, T = 7.644 us, run once on each of commits
0009461 and 3faa0cd, not kept). The figures are in uV rms at the input.

| term | source | before | after |
|---|---|---|---|
| ramp | bias_gen Min (IREF input) | 486 | 71 |
| ramp | bias_gen Mcopy (DAC master copy) | 457 | 76 |
| ramp | bias_gen Mlevel (VRS) | 227 | 30 |
| ramp | bias_gen Mcopy2 (bias master copy) | 203 | 30 |
| ramp | bias_gen XRtop (VRS divider) | 104 | 30 |
| ramp | bias_gen DAC fixed units, thermal | 63 | 63 |
| ramp | bias_gen Mpref (DAC master) | 42 | 42 |
| ramp | ramp_gen output-stage sink XMsink | 97 | 97 |
| ramp | ramp load, 14 mm wire | 79 | 79 |
| ramp | ramp_gen input pair, each side | 63 | 63 |
| line | VBN diode | 114 | 52 |
| line | bias_gen Mcopy2, through pbias and VBN | 98 | 19 |
| line | bias_gen Min, through pbias and VBN | 95 | 19 |
| line | sink source device | 83 | 66 |
| line | panel line resistors, all sections | 77 | 77 |

The changes to bias_gen and col_sink are in bias_gen-noise.md.

## 4. What sets the remainder

**ramp_gen.** With quiet references (an ideal 3.2 uA with 10 Mohm and VRS through 1 kohm) the
ramp term is 165 to 200 uV against the 85 uV share, and it alone keeps the ramp term over. In
the variant of section 3 it changes by less than 0.5% from code 4 to code 1023, because nearly
all of it lies above 1 MHz, beyond the ramp loop's unity-gain frequency, where it counts twice.
It is set
by the thermal noise of the output-stage sink XMsink (100 uA, W=960 L=3), of the input pair
XMinp and XMinm, of Rz and of XMout, and by the 700 ohm of the load's wire. A lower output-stage
gm, a narrower loop or more C_int would lower it, and a band on RAMP as seen by the comparator
(section 1.2) would count less of it.

**IRAMP.** The DAC units run at 41 nA, near weak inversion, so their thermal noise is close to
shot noise, and the units of code 16 together give 72 uV. Min and Mcopy keep thermal noise of
41 to 46 uV each. The kit's nfet_01v8 models stop at L = 20 um, so their
flicker noise cannot be cut much further by length.

**Line.** The sink source device's thermal noise (56 uV) and the panel line's resistors (77 uV)
set a floor near 95 uV.

**fast_hot.** az_uv, cmp_uv and bias_uv come to 330 uV, which leaves 227 uV for the ramp and
line terms together. ramp_gen's own 200 uV and the line floor take 222 uV of it, so about
45 uV would be left for all that bias_gen adds to the ramp, against 162 uV now.
