# Kickback onto a victim column

## 1. Testbench

benches/kickback.sp converts one row up to count 848 on a bank built for it in
benches/lib/kickback_bank.spice. bias_gen and ramp_gen sit at the supply pins at trim code 16,
fed from the board reference. Every supply pin is fed through 1 ohm and 1 nH, with 1 nF of
decoupling on the macro, and the rails are 2 ohm end to end. The ramp and bias nets run 14 mm
to the far end, where the converting columns hang. The 186 idle columns load the middle of
those wires with their Cr and X (ramp), their own col_sbias at mult=186 with the comparator
gates on the held nodes (sampled nets) and the sink gates (VBN, VCAS). Every control line is
driven by a sky130_fd_sc_hd buffer and loaded with its wire and the idle columns' inputs.

Each column input is a bench source of 2 kohm behind the panel line model, which steps from
the signal level to the reset level (1.3 V at the pin) at count 512. The columns at the far
end are listed below.

| Column       | Blocks                  | Input            |
|--------------|-------------------------|------------------|
| 0, 1         | column                  | aggressor        |
| 2            | column                  | victim, 64 mV    |
| 3 to 7       | column                  | 0.3 V            |
| lumped       | column mult=62          | aggressor        |

The lumped column's line is the line model with R divided and C multiplied by 62. Four
transients are run. In runs a and c the aggressors are at dark and fire about 64 counts before
the victim. In runs b and d they are at 0.8 V and fire after it. Runs c and d hold SMP on
through conversion, so the columns see the shared bias nets. The shift is the victim's
crossing time in run b less run a (d less c for the shared case), in counts of 6.25 ns. The
figures are void unless every aggressor fired at least 16 counts before the victim in runs a
and c and none had fired by its crossing in runs b and d.

## 2. Results

The following table gives the schematic figures at each corner.

| Figure                          | tt     | slow_cold | fast_hot |
|---------------------------------|--------|-----------|----------|
| victim_shift_lsb                | 0.266  | 0.081     | 0.223    |
| victim_shift_shared_bias_lsb    | 0.945  | 1.094     | 1.024    |
| avss_step_mv                    | -0.016 | -0.017    | -0.007   |
| lumped_current_ratio            | 62.0   | 62.0      | 62.0     |
| victim_col_step_mv              | -0.102 | -0.080    | -0.150   |
| ramp_step_mv                    | -0.018 | -0.019    | 0.067    |
| held_vrefh_step_mv              | -0.636 | -0.735    | -0.582   |
| victim_crossing_code            | 69.0   | 75.4      | 57.6     |
| aggressor_lead_counts           | 63.5   | 72.4      | 55.8     |

The specification's 1 LSB is met at every corner. The stretch limit of 0.25 LSB is missed at
tt (0.266 LSB). Holding the biases cuts the shift by a factor of 3.5 to 13 against the shared
bias nets. The lumped column draws 62.0 times the supply current of column 0, so its count
reaches the kit devices. The *_step_mv figures are run a less run b at the victim's crossing.

## 3. What moves the victim

The firing itself moves the victim little. At tt the aggressors kick RAMP at the far end by
0.14 mV, which has recovered to 0.02 mV by the victim's crossing 400 ns later, and AVSS at the
far end moves by 16 uV.

Most of the shift comes from the reference run. In runs b and d the 64 aggressor lines step by
0.8 V at count 512, and their sink cascodes couple the step into the shared VCAS net (17.7 mV
at tt 0.3 us later, 1.1 mV still left at the victim's crossing). The victim's own sink
current follows, so its COL moves by 0.10 mV between the signal sample and the crossing and
reaches X through Cs. The held biases also differ between runs by about 0.64 mV, since the
shared nets themselves stand that far apart, with the aggressor lines at different levels,
when SMP opens. X moves with
VREFH, since auto-zero stores it against the held level, so this part largely cancels.
A quieter VCAS (more decoupling, or a lower source impedance in bias_gen) is the lever for the
stretch limit. ramp_gen is not.

## 4. Checks and runs not made

At tt the shift read 0.266, 0.277 and 0.245 LSB with a largest time step of 1, 0.5 and
0.25 ns (one run each, crossing times then kept to five digits), so the figure is good to
about 0.03 LSB. The crossings of corners and mismatch samples were not run.
