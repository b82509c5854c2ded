# bias_gen: reference input, PMOS headroom and start-up

## 1. Design

The IREF pin is the gate of Min (a stack of four nfet_01v8 W=12.5 L=16 units since commit
79c5c04, with the W/L of one unit), which takes 9 uA near the
zero-temperature-coefficient point of its Vgs, so the pin and the board source's shunt loss stay
flat over temperature. Its size is set by flicker noise (bias_gen-noise.md). An LVT cascode on Min's drain is driven by a one-transistor error
amplifier (Mamp) that holds the drain at Mamp's Vgs, and two copies of Min under the same
cascode gate feed the PMOS masters: 36 units for the bias mirrors (pbias) and 220 units for the
trim DAC (pgate). All PMOS mirrors are pfet_01v8_lvt at low current density (W=1 L=4 at
0.25 uA, W=1 L=8 at 41 nA), which keeps their gates high at slow_cold. XMstart pulls the
regulator gate up from the pin while the loop is off, and stops conducting once the gate stands
above the pin. XMclamp holds the pin within a diode of VDD while the supply is still low and
the board source is already on.

## 2. PMOS headroom at slow_cold

The design review of the first landed circuits (finding C5) found a 36-unit PMOS diode with its
gate at 0.425 V at slow_cold, so the copy's cascode ran at 9 mV of Vds and the DAC master
carried 2.5% less than the pin. benches/bias.sp prints the lower of the two PMOS gate levels
(pgate_v) and the DAC master current over the pin current (master_to_pin). The following table
gives the schematic figures at commit 3faa0cd.

| Figure        | tt     | slow_cold | fast_hot |
|---------------|--------|-----------|----------|
| pgate_dac_v   | 1.256  | 0.908     | 1.621    |
| pgate_bias_v  | 1.153  | 0.823     | 1.497    |
| pgate_v       | 1.153  | 0.823     | 1.497    |
| pin_ua        | 9.142  | 9.127     | 9.157    |
| master_to_pin | 1.0001 | 0.9998    | 1.0002   |

## 3. Regulation loop

benches/iref_stb.sp opens the error amplifier's gate lead (XRbreak, a kit resistor) by
altering its resistance, so the netlist is simulated as drawn, and closes the loop for DC
through a 1 GH inductor with the test signal injected through 1 F. The pin carries the board
source's 2 pF and its own capacitance. The pin's largest capacitance is taken as 5 pF (pad, ESD
and bond wire), and the loop is also run with 1 fF, the worse margin being kept. A two-pole loop
of known margin (A0 = 100, poles at 100 kHz and 20 MHz, 66.16 deg) is measured with the same
probe. It reads within 0.004 deg, and an error above 0.5 deg sets the margins to 0. The
following table gives the schematic figures at commit 3faa0cd.

| Figure             | tt    | slow_cold | fast_hot |
|--------------------|-------|-----------|----------|
| phase_margin_deg   | 83.8  | 85.8      | 82.7     |
| unity_gain_mhz     | 25.0  | 21.9      | 25.5     |
| dc_gain_db         | 41.4  | 34.3      | 42.0     |
| probe_error_deg    | -0.004 | -0.004   | -0.004   |

## 4. Pin over temperature and start-up

benches/iref.sp sweeps the temperature from -20 C to 85 C at each corner's process and supply,
and ramps a second copy's supply from 0 V in 2 us with the bank's loads. Each start-up time is
the moment after which the output stays within 1% of its settled level. The following table
gives the schematic figures at commit 3faa0cd.

| Figure             | tt    | slow_cold | fast_hot |
|--------------------|-------|-----------|----------|
| iref_pin_mv_cold   | 857.8 | 873.4     | 842.2    |
| iref_pin_mv_hot    | 859.2 | 874.9     | 843.5    |
| iref_pin_drift_mv  | 1.40  | 1.49      | 1.31     |
| startup_iramp_us   | 2.35  | 2.44      | 2.31     |
| startup_us         | 5.43  | 6.28      | 4.71     |
| iramp_drift_pct    | 0     | -0.05     | 0.19     |

iramp_drift_pct is IRAMP at the corner against IRAMP at 27 C and 1.8 V with the same process.
startup_us is the slowest output, VBN, VRS or a sampled line (see bias_gen-sampled-lines.md).
