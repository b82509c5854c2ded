# bias_gen: driving the sampled bias lines

## 1. Design

VB_TAIL, VB_CS and VREF feed the sample switches and 0.5 pF hold capacitors of all 256 columns,
so each line sees 128 pF while SMP is high and about 2 pF of wire while it is low. Each line is
driven by a native follower (nfet_03v3_nvt, eight units of W=1 L=0.9) with a sink of eight
units (W=0.63 L=16) gated by the IREF pin. A servo device of the column's geometry takes the
mirror current with its gate on the source of a one-unit replica follower, and its drain sets
the gate of both followers. The line then sits at the servo's Vgs at the plan current, and the
output follower can source far more than its bias when the line is pulled down. The servo
devices are listed below.

| Line    | Servo device        | Current | Level at tt |
|---------|---------------------|---------|-------------|
| VB_TAIL | nfet_01v8 W=4 L=2   | 5 uA    | 0.695 V     |
| VB_CS   | nfet_01v8 W=2 L=2   | 2 uA    | 0.685 V     |
| VREF    | nfet_01v8 W=0.65 L=8.35 | 1 uA | 0.900 V   |

Each servo loop (replica follower and servo) is opened at a kit resistor in the servo's gate
lead (XRtail_lead, XRcs_lead, XRvref_lead) by benches/iref_stb.sp.

## 2. Failing case

With the lines taken straight from diode-connected devices on the PMOS mirror (5 uA, 2 uA) and
VREF from a five-transistor OTA with a 5 uA tail, a variant of the start-up copy in
benches/iref.sp with the 256-column load and SMP held high (schematic, tt, not kept) brought
the hold capacitors within 5 mV of their level only after 24 us (VB_TAIL), 55 us (VB_CS) and
49 us (VREF). The first rows after power-up would sample biases far from their levels. With SMP
high for 2.75 us a row it takes several rows.

## 3. Fix and what was tried

Two replica arrangements were simulated with benches/bias.sp and not kept. A replica follower
alone, with its diode-connected device at a low Vds against the output follower's 1 V, put 36%
too much current into the VB_TAIL diode (tt, schematic). A cascoded replica cut this to 12% at
tt, but its stack of two native Vgs drove the PMOS feed
into triode at slow_cold (VREF 12.5% low) and its short natives failed on DIBL at fast_hot
(28%). The servo topology above keeps both followers at the same Vds (drain on VDD) and takes
the current from the servo itself, which is why the branch currents now match the plan within
2% (see bias_gen-mirror-counts.md).

With sinks of W=0.42 L=20 the recovery transient in benches/bias.sp stopped at slow_cold with
"timestep too small" when SMP closed onto empty hold capacitors and pulled the lines near 0 V.
Sinks of L=8, 10, 12 and 16 all ran; L=16 is used. Their width went from 0.42 to 0.63 when
the pin fell from 0.94 to 0.86 V with the larger IREF input device (bias_gen-noise.md).

## 4. Results

benches/iref.sp ramps the supplies from 0 V in 2 us with the bank's loads and SMP held high,
and gives the time after which each line, seen on the hold capacitors, stays within 1% of its
level. benches/bias.sp starts three rows with empty hold capacitors and gives the worst line
error at the first SMP fall (line_row1_mv) and the worst held error at the third
(held_row3_mv). benches/iref_stb.sp gives the worst servo phase margin with the lines at 130 pF
and at 2 pF. The following table gives the schematic figures at commit 3faa0cd.

| Figure             | tt    | slow_cold | fast_hot |
|--------------------|-------|-----------|----------|
| startup_tail_us    | 5.39  | 6.24      | 4.67     |
| startup_cs_us      | 5.43  | 6.28      | 4.71     |
| startup_vref_us    | 5.25  | 6.16      | 4.49     |
| startup_vbn_us     | 2.78  | 2.78      | 4.11     |
| startup_vrs_us     | 3.05  | 3.99      | 4.12     |
| line_row1_mv       | 24.0  | 28.9      | 19.7     |
| held_row3_mv       | 0.92  | 1.78      | 0.49     |
| servo_margin_deg   | 83.8  | 88.4      | 82.2     |

The sampled lines are now the slowest outputs. Before the IREF input device grew and the pin
clamp was added, the pin rose far above VDD during the supply ramp and VB_TAIL settled in
4.73 us at tt (bias_gen-noise.md). No row of the specification names these figures.
