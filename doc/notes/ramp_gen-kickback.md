# Kickback onto a victim column

## 1. Testbench

benches/kickback.sp converts one row up to count 848 on a bank built for it in
benches/lib/kickback_bank.spice, with the controls, columns and inputs in
benches/lib/kickback_setup.spice. bias_gen and ramp_gen sit at the supply pins at trim code 16,
fed from the board reference. Every supply pin (AVDD, AVSS, the sinks' SVSS, DVDD) is fed through
1 ohm and 1 nH, with 1 nF of decoupling on the macro, and the rails are 2 ohm end to end. The ramp
and bias nets run 14 mm to the far end, where the converting columns hang. The 186 idle columns
load the middle of those wires with their Cr and Cs (to their own lumped line), their own
col_sbias and col_sink at mult=186. Every control line, SNK included, is driven by a
sky130_fd_sc_hd buffer and loaded with its wire and the idle columns' inputs.

Each column input is a bench source of 2 kohm behind the panel line model, which steps from the
signal level to the reset level at count 512. The columns at the far end are listed below.

| Column       | Blocks                  | Input            |
|--------------|-------------------------|------------------|
| 0, 1         | column                  | aggressor        |
| 2            | column                  | victim, 64 mV    |
| 3 to 7, idle | column                  | 0.3 V            |
| lumped       | column mult=62          | aggressor        |

Three transients are run. In run 1 the aggressors are at dark and fire about 64 counts before the
victim; in runs 2 and 3 they are at 0.8 V and 0.4 V and fire after it. The shift (row
victim_shift) is the victim's crossing time in run 2 less run 1, in counts of 6.25 ns. The line
term is twice run 2 less run 3 (the term is near linear), and the firing term is the shift with
the line term taken out. benches/kickback_shared.sp repeats the three runs with SMP held on, so
that the comparators hang on the shared bias nets. The figures are void unless every dark
aggressor fired at least 16 counts before the victim and no late one had fired by its crossing.

## 2. Results

doc/notes/col_sink-line-levels.md gives the terms at tt and how the line term was removed. The
sign-off run named in the README gives every corner.
