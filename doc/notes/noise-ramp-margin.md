# noise: margin on the ramp terms

## 1. Failing case

The schematic aims at about 360 uV of input-referred noise at every corner, so that the extracted
column (C_X up to 450 fF) still meets the 400 uV row. With the method of noise-estimate.md, the noise
bench read 393.3 uV at fast_hot (deck of 59d2913 on a clean copy of 5f1c384, schematic). Of that,
ramp_uv was 188.6 uV, split into 132.7 uV of ramp voltage present at both samples and 134.1 uV of
ramp current integrated over the window.

## 2. Cause

Per-device spectra of the ramp terms (a copy of the deck with one spectrum a device, fast_hot, full
scale, run once and not kept) gave the following shares.

| Term | Source | uV |
|---|---|---|
| ramp current | pin copy for the DAC master, XMcopy (flicker 53, thermal 50) | 73 |
| ramp current | pin device XMin (flicker 52, thermal 49) | 71 |
| ramp current | DAC fixed units and bit 4, thermal | 75 |
| ramp current | DAC master XMpref, thermal | 45 |
| ramp voltage | ramp_gen input pair, each side | 57 to 58 |
| ramp voltage | ramp_gen first-stage mirror, each side | 28 to 30 |

The pin device and its copies reach IRAMP one to one, and their gate area was set by the longest
channel that the kit's nfet_01v8 models take. The ramp amplifier's input-referred thermal noise
appears on RAMP at both samples up to the loop's 3 MHz.

A low-pass on the DAC gate was ruled out. Its resistor must stay below 1/gm of the master (about
7 kohm) to add less noise than it removes, and the window then asks for nanofarads.

## 3. Fix

The following table lists the changes of commit 79c5c04.

| Block | Device | Was | Is | Reason |
|---|---|---|---|---|
| bias_gen | XMin, XMcopy, XMcopy2 | one W=11 L=16 device each | two in parallel of a W=12.5 L=16 pair in series (XM*_low below) | four times the gate area at the same W/L, so half the flicker noise |
| ramp_gen | XMtail, XMinm, XMinp, XMmir, XMmo | one unit, 10 uA stage | two units (n_input), 20 uA stage | thermal noise over gm at the same density |
| ramp_gen | XCc | 4 pF | 8 pF | GBW unchanged |
| ramp_gen | XRz | W=1 L=22 | W=1 L=11 | zero unchanged |

Every copy of the pin uses the same stack, so the mirror ratios hold despite the body effect on the
upper unit. With W=11 units the stack moved the zero-TC point, and benches/iref.sp read
iref_pin_drift_mv = 7.14 at tt (run once on the schematic, not kept). W=12.5 brings it to 1.70.
The larger gate area delays IRAMP's start-up by up to 1.3 us, still well inside startup_us, which
the sampled lines set.

## 4. Results

The following figures come from `signoff sim` on clean copies, on the schematic. "Before" is commit
5f1c384 and "after" is 79c5c04, which differ only in these changes. The noise figures take the deck
and script of 59d2913 on the circuits of each. Each cell gives tt, slow_cold and fast_hot.

| Figure (bench) | Limit | Before | After |
|---|---|---|---|
| input_noise_uv (noise) | <= 400 | 332.4, 270.0, 393.3 | 318.6, 255.8, 379.5 |
| ramp_voltage_uv (noise) | | 115.3, 99.1, 132.7 | 97.3, 84.0, 111.8 |
| ramp_current_uv (noise) | | 121.3, 111.0, 134.1 | 97.8, 87.2, 111.2 |
| phase_margin_deg (ramp_stb) | >= 55 | 75.3, 82.7, 68.3 | 74.7, 82.1, 67.7 |
| trimmed_max_dev_mv (ramp_tran) | <= 1 | 0.224, 0.114, 0.399 | 0.256, 0.135, 0.422 |
| iref_pin_drift_mv (iref) | <= 10 | 1.40, 1.49, 1.31 | 1.70, 1.74, 1.66 |
| phase_margin_deg (iref_stb) | >= 55 | 83.8, 85.8, 82.7 | 83.0, 85.3, 81.2 |
| startup_iramp_us (iref) | | 3.36, 2.46, 2.32 | 3.52, 3.78, 3.29 |
| startup_us (iref) | | 10.65, 7.93, 17.37 | 10.16, 7.76, 16.52 |
| max_ratio_error_pct (bias) | <= 5 at tt | 1.83, 1.31, 2.65 | 1.97, 1.50, 2.79 |
| pgate_v (bias) | >= 0.7 | 1.153, 0.823, 1.497 | 1.153, 0.823, 1.497 |
| step_min_pct (trim_dac) | >= 1.0 | 1.282, 1.279, 1.282 | 1.282, 1.279, 1.282 |
| step_max_pct (trim_dac) | <= 1.3 | 1.282 at each | 1.282 at each |
| monotonic (trim_dac) | 1 | 1 at each | 1 at each |
| ramp_bias_uw (power) | <= 400 at tt | 365.3 | 382.3 |

Every row is met at every corner. The noise row stays 20 uV above the schematic's aim at fast_hot,
and the rest of the margin has to come from col_cmp (noise-estimate.md, section 3). The trim
bench, whose gain error depends on the drift of IRAMP, was not rerun.
