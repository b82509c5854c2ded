# bias_gen and col_sink: noise of the ramp and line terms

## 1. Failing case

With the double-sampled estimate (noise-estimate.md), benches/noise.sp read input_noise_uv = 850,
799 and 878 uV at tt, slow_cold and fast_hot (commit 0009461, schematic), against the
specification's 400 uV. The ramp term was 776 uV at tt and the line term 215 uV.

## 2. Cause

The flicker noise of the 2.3 um2 IREF input device (Min) and of its copy for the DAC master
(Mcopy) reaches IRAMP one to one, and integrated on C_int over the conversion it becomes a slope
error. VRS carried the flicker noise of the 1.3 um2 level device (Mlevel), of the copy for the
bias master (Mcopy2) and the thermal noise of its divider, with only 0.8 pF on it. On the
column line the VBN diode and the sink source, both W=2 L=2, led.

## 3. Fix

The following table lists the changes. Every port list is unchanged.

| device | was | is | reason |
|---|---|---|---|
| Min, Mcopy, Mcopy2 | W=1.15 L=2 | W=11 L=16 | flicker noise; W/L set for the zero-TC point at 9 uA |
| Mlevel | W=0.65 L=2 | W=6 L=16 | flicker noise; near its zero-TC point at 4.5 uA |
| XRtop, XRbot | l=161.93, 458.16 | l=197.9, 426.0 | VRS back to 1.255 V at tt with the new Vgs, divider current unchanged |
| XCvrs, XCvrs_az | 0.8 pF | 20 pF each | pole of VRS near 90 kHz |
| Mvbn; col_sink XMsrc | W=2 L=2 | W=4 L=4 (1 and 4 units) | flicker noise; the sink stays a 4:1 copy |
| Mvcas | W=2 L=0.5 | W=4 L=1 | flicker noise of VCAS |
| line sinks XM*_rs, XM*_ls | W=0.42 L=16 | W=0.63 L=16 | follower current at the lower pin voltage |
| XMclamp | | pfet_01v8 W=1 L=0.5, pin to VDD | start-up with the board source on first |
| VBN and VRS start-up boosts | | sense device, inverter, switched PMOS source | start-up with the larger loads |

The pin device's zero-TC point moves with its length. With W=9.2 L=16, benches/iref.sp read
iref_pin_drift_mv = 10.19 at tt, and W=11 brings it to 1.40.

The larger gates made the start-up copy in benches/iref.sp stop with "timestep too small" at
tt and slow_cold, near 0.35 us into the supply ramp. The board source is on before the supply,
so with nothing to take its current it lifted the pin to about 10 V, far outside the models'
range. XMclamp, whose source is the pin and whose gate, drain and well are on VDD, holds the pin
within a diode of VDD until the block runs, and is off with 0.75 V or more of reverse bias
afterwards.

The sink gates of the bank load VBN with about 100 pF (385 fF a column, against 96 fF before).
From the 3.75 uA branch alone VBN then took 17.4 us at tt to rise through 99% of its level. A sense device on VBN
with 1/10 of the VBN device's W/L cannot take a 0.25 uA pull-up while VBN is more than about
30 mV low, and an inverter then switches about 40 uA onto VBN. VRS has the same boost, sensed
on level_gate with 1/6 of Mlevel's W/L and about 16 uA. Both switches are standard-threshold
devices, because an LVT switch leaked 50 nA into VBN at fast_hot and took
max_ratio_error_pct in benches/bias.sp from 2.65 to 3.92%. With 8 uA the VRS boost left
startup_vrs_us at 6.7 us at tt.

The pin now sits at 0.86 V instead of 0.94 V, which lowered the current of the IREF-gated sinks
under the line followers. The sampled lines then took 6.5 us at tt and 7.6 us at slow_cold to
settle, and sinks of W=0.63 bring them back to 5.4 and 6.3 us.

benches/iref.sp now takes each start-up time as the moment after which the output stays within
1% of its settled level, so that an overshoot counts until it has decayed, and it includes VRS.

## 4. Results

The following figures come from `signoff sim` on the schematic at commit 3faa0cd.

| Figure (bench) | tt | slow_cold | fast_hot |
|---|---|---|---|
| input_noise_uv (noise) | 379 | 322 | 436 |
| ramp_uv (noise) | 233 | 212 | 257 |
| line_uv (noise) | 120 | 117 | 124 |
| sink_ua (sink) | 15.18 | 15.13 | 15.23 |
| max_ratio_error_pct (bias) | 1.83 | 1.31 | 2.65 |
| pgate_v (bias) | 1.153 | 0.823 | 1.497 |
| supply_ua (bias) | 68.3 | 66.4 | 70.4 |
| phase_margin_deg (iref_stb) | 83.8 | 85.8 | 82.7 |
| iref_pin_drift_mv (iref) | 1.40 | 1.49 | 1.31 |
| startup_vbn_us (iref) | 2.78 | 2.78 | 4.11 |
| startup_vrs_us (iref) | 3.05 | 3.99 | 4.12 |
| startup_us (iref) | 5.43 | 6.28 | 4.71 |
| step_min_pct, step_max_pct (trim_dac) | 1.282, 1.282 | 1.279, 1.282 | 1.282, 1.282 |

Every row of bias, sink, iref, iref_stb and trim_dac is met at every corner. The noise row is
met at tt and slow_cold and missed at fast_hot (noise-estimate.md, section 4).

A transient of bias_gen with ramp_gen and the 256-column load over five rows (tt, run once, not
kept) shows VRS 32 uV below its DC level when the ramp starts, and a pedestal of 16.16 mV in
every row, so the 20 pF do not disturb the pedestal step.

The VBN branch has since become four units at 15 uA, a 1:1 copy of one sink
(bias_gen-vbn-settling.md); the figures above are of the commit named here.
