# bias_gen: VBN settling after power-up and after each precharge

## 1. Failing case

The row bench converted 6 of 8 columns in the first row after power-up at tt and fast_hot
(first_row_columns_converted, schematic, commit c3d52a9). The codes of row 1 were right for the
pixels, but COL drifted by about 9 mV between the signal sample (count 504) and the reset sample
(count 1700), so the measured input of the dark column read -8.9 mV and its code of 4 lay
outside the window.

The kickback bench, whose 186 idle sinks are devices on a precharged line, showed the same
drift in every row (schematic, commit 8b2f195). VBN rose 21 mV from count 0 to count 504 and
then fell 11.3 mV before the victim's crossing at tt, with 11.1 and 11.6 mV at slow_cold and
fast_hot. The boost switch gate went to ground in each row.

## 2. Cause

VBN carried one W=4 L=4 diode at 3.75 uA, so the 100 pF of sink gates settled with
C/gm of about 2.3 us. After power-up the boost stops about 30 mV below the level and the diode
takes the rest, so in row 1 VBN still moved during the ramp. In every row PRE takes the 256
lines to ground, and the sink sources leave saturation. Their channel charge pulls VBN down
some 55 mV, which fires the start-up boost. When the lines rise again the charge comes back, and
the boost's extra charge leaves VBN about 70 mV high at count 100. One diode unit then decays
through the whole conversion.

The row bench did not show the per-row drift, because bank8.spice models the 248 idle sinks as
95 pF of gate capacitance, which has no channel charge to move.

## 3. Fix

The VBN branch is now four units (W=4 L=4 under four W=2 L=0.5 cascode units) at 15 uA, the
same as one column's sink, with 60 PMOS bias units. The sink copies it 1:1 in place of 4:1, with
the same units, so the match and the sink current are unchanged. The time constant drops to
about 0.56 us, and the precharge disturbance has decayed to 0.6 mV by count 488.

The change raises the bias_gen supply by 11.5 uA, to 79.8 uA at tt (budget 80 uA) and
81.9 uA at fast_hot. The boost is left as it was. It still fires on the precharge dip in every
row, but its charge is gone before the biases are held.

The kickback bench prints the VBN move from count 504 to the crossing as vbn_row_drift_mv, a row
of the project's configuration (within 2 mV), because no other bench sees the sinks' channel
charge.

## 4. Results

The following figures come from `signoff sim` on the schematic of the files committed as
fa56a8f, one corner a run. The sign-off run of fa56a8f in CI gave the same figures for every row
that it judges.

| Figure (bench) | tt | slow_cold | fast_hot |
|---|---|---|---|
| first_row_columns_converted (row) | 8 | 8 | 8 |
| max_code_error_lsb (row), at trim code 16 | 9.70 | 61.5 | 132 |
| vbn_row_drift_mv (kickback), was -11.3, -11.1, -11.6 | -0.70 | -0.48 | -1.14 |
| victim_shift_lsb (kickback) | 0.260 | 0.184 | 0.238 |
| victim_shift_shared_bias_lsb (kickback) | 0.100 | 0.015 | 0.139 |
| vbn_ratio (bias), plan 15 uA | 1.018 | 1.013 | 1.026 |
| supply_ua (bias) | 79.8 | 77.8 | 81.9 |
| sink_ua (sink) | 15.18 | 15.13 | 15.23 |
| startup_vbn_us (iref) | 2.76 | 3.47 | 2.01 |
| input_noise_uv (noise) | 378 | 321 | 436 |
| power.ramp_bias_uw (power) | 365 | | |
| phase_margin_deg (iref_stb) | 83.8 | 85.8 | 82.7 |

The startup row is met at every corner. The row bench runs at trim code 16, so its code error
at slow_cold and fast_hot is the untrimmed gain, as before. The noise figures are as before
(379, 322 and 436 uV), and the fast_hot miss stands in signoff/pending. The kickback victim
shift at tt rose from 0.10 to 0.26 LSB and is within its row. With VBN quiet, this bench shows
no advantage of the held bias over the shared one: the shared variant shifts the victim by 0.10,
0.015 and 0.14 LSB against 0.26, 0.18 and 0.24 LSB with the biases held. Why the held runs shift
more has not been traced.
