# noise: input-referred column noise estimate

## 1. Method

The noise row is an ESTIMATE on the schematic. ngspice has no periodic noise analysis and its devices
are silent in transient, so `benches/noise.sp` takes each phase of the conversion apart. For every
phase it writes the spectrum from .noise and the complex transfer from .ac of the same circuit into
the run folder, and `tools/noise.py`, the bench's post, weights, integrates and combines them. Every
term is referred to the input at the macro pin. Quantisation (quant_uv, 289 uV) is printed apart and
is not in the total. The sweeps run from 1 Hz to 10 GHz at 50 points a decade.

The following table lists the circuits of the deck and what each gives.

| Circuit | State | Files | Used for |
|---|---|---|---|
| A | OTA in unity feedback through the AZ switch, Cs, Cr and wire on X, COL and RAMP ideal | az_x, az_col, az_ramp, az_ref, az_tail, az_cs | the charge on X when AZ opens |
| B | comparator open at its trip point, auto-zero paths closed at DC by 1 PH chokes | cmp_out, dec_col, dec_ramp, dec_ref | the preamplifier output at the decision |
| C | ramp_gen ramping from a noiseless IRAMP, and in reset, with bias_gen at trim code 16 and the 256-column load | ramp_run, ramp_reset, ramp_zi | RAMP at both instants, C_int |
| C3 | bias_gen's IRAMP into a 1.2 V virtual ground | iramp | the ramp current's noise |
| D | column line, bump, pad and sink with its gates held, the other 255 sinks on VBN and VCAS | col, hold_vbn_col, hold_vbn_gate, hold_vcas_col, hold_vcas_gate | COL at both instants, the held gates' paths to COL |
| F | sink gates sampling VBN and VCAS, as until count 200 | hold_vbn_sample, hold_vcas_sample | the kT/C and bias noise that the held gates freeze |
| E | one 0.5 pF hold cap through 1 Mohm | ktc | kT/C of the held comparator biases |

The pixel is outside the column's noise, so its follower is a noiseless 10 kohm source. The held
comparator biases reach A and B from noiseless sources, since a hold cap keeps a frozen sample once
SMP opens.

### 1.1 The two samples

The code is set by two quantities. When AZ opens (count 504) the charge on X is frozen, and at the
decision (count 704 + code) the preamplifier output crosses its trip point. A source at COL or RAMP
reaches the frozen charge, in volts at X, through q(f) = H_A(f) - c, where H_A is the transfer to X in
circuit A and c is Cs/C_X (Cr/C_X for RAMP). It reaches the output at the decision through H_B(f) in
circuit B. With A_X the preamplifier's gain from X (minus its gain from VREFH at 1 kHz), the code
sees

    var = integral of |a_B(f) H_B(f) + a_A(f) A_X q(f) exp(-j 2 pi f T)|^2 df / G^2

where T = (200 + code) x 6.25 ns, G is the gain from COL to the output at 1 kHz, and a_A, a_B are the
source's amplitude densities at the two instants. c comes from the ratio of the decision gains from
COL and from X, so that slow noise cancels exactly. The script takes H_B and H_A as constant across
each bin and integrates the phase term exactly. COL has the same density at both instants. RAMP
takes its density in reset at the first sample and its density while ramping at the second, treated
as coherent, since both come from the same devices.

The charge sample follows COL and RAMP well beyond the loop's band, because the 2 pF on the
preamplifier output holds X through the switch. At tt |q|/c is 0.91 at 10 MHz, 0.31 at 100 MHz and
0.035 at 1 GHz, against a loop band (f3db_mhz) of 4.0 MHz.

X floats for less than 8 us in a row, while the deck's X in circuit B drifts on its junction leakage
with a time constant near a second. The decision transfers are therefore held at their 1 kHz value
below 1 kHz.

### 1.2 Ramp current

The integrator starts at RRST off (count 680), so the ramp current's noise reaches RAMP at the
decision as its charge over the window Tw = (24 + code) x 6.25 ns on C_int:

    var = integral of S_i(f) (Tw/C_int)^2 sinc^2(f Tw) df

Each bin takes its mean density times the exact integral of sinc^2 over the bin (through the sine
integral). C_int is read from RAMP per unit of current injected at IRAMP in circuit C at 1 kHz
(c_int_pf). The term goes to the input through Cr/Cs. For white noise it does not depend on the
start of the sweep. Flicker noise of the current adds a constant amount per decade below it, which
the script prints for full scale (ramp_current_decade_uv).

### 1.3 Other terms

The following table lists how the remaining terms are formed.

| Figure | Formed as |
|---|---|
| az_uv | X noise of circuit A over the whole sweep, times A_X/G (C_X/Cs) |
| cmp_uv | output noise of circuit B over the whole sweep, over G |
| bias_uv | kT/C of a hold cap times the share that the loop has not followed 100 ns after SMP opens, exp(-2 pi f3db 100 ns), through the loop's gains from VB_TAIL, VB_CS and VREFH |
| held_sink_uv | for each held gate, the frozen sample (hold_vbn_uv, hold_vcas_uv) times the gain from the gate to COL (sink_vbn_gain, sink_vcas_gain), times exp(-t1/tau) - exp(-t2/tau), with tau from the 3 dB point of that transfer (sink_vbn_tau_us, sink_vcas_tau_us), t1 = 304 counts from the end of the hold to AZ and t2 = 504 + code counts to the decision, the two gates in root sum of squares |
| input_noise_uv | root sum of squares of az_uv, cmp_uv, bias_uv, line_uv, ramp_uv and held_sink_uv at the code with the largest total |

ramp_uv is the root sum of squares of ramp_voltage_uv (section 1.1) and ramp_current_uv (section
1.2). The script evaluates codes 4, 512 and 1023 and prints ramp_dark_uv, ramp_mid_uv, ramp_full_uv
and the same for the line. az_uv and cmp_uv each count the input pair's flicker noise, which in
truth is common to both samples and partly cancels, so they err high, by 1% and 3% against a
sweep from 10 kHz (tt).

### 1.4 Checks

The script fails, and the run gives no figure, when a file is missing, empty, unreadable, not
finite, out of frequency order or of the wrong kind. It also fails when the divider c is not real
and between 0.2 and 0.9, when circuit A does not hold X at the bottom of the sweep (|H_A| above 5%
of c), when it does not release it at the top (|q| above 10% of c), or when the two samples of COL
or RAMP differ by more than 0.1% at the bottom of the sweep. These catch a transfer of the wrong
sign and a swapped pair of files. tests/test_noise.py checks the integrals against closed forms and
these failures.

## 2. Results

The following figures come from `signoff sim` of the noise bench on the schematic, in uV rms at the
input, run on clean copies of commit 59d2913. The columns "before" hold the bias_gen and ramp_gen of
5f1c384, and "after" those of 59d2913, which carry the changes of noise-ramp-margin.md.

| Figure | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| az_uv | 230.1 | 230.1 | 170.9 | 170.9 | 276.2 | 276.2 |
| cmp_uv | 158.9 | 158.9 | 133.0 | 133.0 | 195.1 | 195.1 |
| bias_uv | 14.4 | 14.4 | 15.6 | 15.6 | 17.4 | 17.4 |
| line_uv | 63.6 | 63.6 | 60.4 | 60.5 | 67.0 | 67.0 |
| ramp_voltage_uv | 115.3 | 97.3 | 99.1 | 84.0 | 132.7 | 111.8 |
| ramp_current_uv | 121.3 | 97.8 | 111.0 | 87.2 | 134.1 | 111.2 |
| ramp_uv | 167.3 | 137.9 | 148.8 | 121.1 | 188.6 | 157.7 |
| held_sink_uv | 1.7 | 1.7 | 1.6 | 1.6 | 1.8 | 1.8 |
| input_noise_uv | 332.4 | 318.6 | 270.0 | 255.8 | 393.3 | 379.5 |

Every term peaks at full scale (code 1023). The row is met at every corner. The schematic's aim of
about 360 uV, which leaves room for C_X up to 450 fF on the extracted column, is missed at fast_hot
by 20 uV. The loop band is 4.0, 3.6 and 4.0 MHz and C_X/Cs is 2.04, 2.03 and 2.05 at tt, slow_cold
and fast_hot. In these runs the held gates freeze 71 uV (VBN) and 96 uV (VCAS) at tt, and COL moves
2.6 mV and 0.064 mV per mV of them with a time constant of 0.40 us, so 1.7 uV is left by the
decision.

Commit 8a4aeb1 holds VBN on the source's own gate and VCAS on 0.1 pF. On a clean copy of it the
bench reads 318.5, 255.7 and 379.4 uV at tt, slow_cold and fast_hot (schematic). The held gates then
freeze 146 uV and 195 uV at tt, and held_sink_uv is 3.6 uV at each corner.

With the earlier method, which weighted RAMP and COL by the double-sampling difference alone up to
10 GHz, the bench read 379, 322 and 436 uV at commit 3faa0cd, and the sign-off run of fa56a8f read
436 uV at fast_hot. The new method counts less of the ramp and line noise above the preamplifier's
band, more of the charge sample up to the switch's band, and the ramp current only over its window.
The held sink gates also keep the shared VBN and VCAS off COL during the conversion.

## 3. What sets the remainder

At fast_hot az_uv and cmp_uv come to 338 uV, which leaves 123 uV for all other terms under 360 uV.
The auto-zero term is 1.2 times its floor sqrt(kT C_X)/Cs (225 uV at 85 C for C_X = 410 fF), and the
comparator term is set by the preamplifier's band during the ramp. Both belong to col_cmp.

The following table gives the largest sources of the ramp terms at fast_hot and full scale, from a
copy of the deck that asks .noise for the spectrum of each device and weights it as above (run once
on the schematic of 79c5c04, not kept).

| Term | Source | uV |
|---|---|---|
| ramp_current_uv | DAC fixed units, thermal (near shot noise at 41 nA a unit) | 67 |
| ramp_current_uv | DAC master Mpref | 45 |
| ramp_current_uv | pin copy for the DAC, XMcopy and XMcopy_low | 49 |
| ramp_current_uv | pin device, XMin and XMin_low | 48 |
| ramp_current_uv | DAC bit 4 | 34 |
| ramp_voltage_uv | ramp_gen input pair, each side | 41 to 42 |
| ramp_voltage_uv | bias_gen VRS level device and its PMOS source | 33, 24 |
| ramp_voltage_uv | ramp_gen output-stage sink bias (XMbn, XMbd) and XMsink | 29, 24, 27 |

The DAC units' noise falls only with more current on a proportionally larger C_int. The VRS level's
noise counts between 1/T and the 90 kHz pole of its 20 pF.
