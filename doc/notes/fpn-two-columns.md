# fpn: column offset from two columns

## 1. Method

`benches/fpn.sp` runs two complete columns (col_cds, col_sbias and col_cmp, each on its own panel
line) through one row with the sequencer's timing: SMP on from count 48 to 488, AZ on from 48 to
504, the pixel reset raising COL by 64 mV at count 512, the 16 mV pedestal, and the ramp falling at
160 mV/us from count 680. Both columns share the bias nets, the control lines (sky130_fd_sc_hd__buf_2
cells) and one bench ramp through 1 kohm and the 14 mm wire. Each column's offset is the ramp's
fall from its level when AZ opens to the column's CMPO edge, less the COL step measured at the pin.
The figure is (offset A - offset B)/sqrt 2, one value a mismatch sample. Sign-off takes the sigma
over 30 samples with fixed seeds. Without mismatch the two offsets are equal and the figure is 0.
The common delay (about 9 mV of ramp) appears in both offsets and drops out of the difference.

## 2. Results

The following figures come from the schematic, 30 samples at each corner.

| corner | sigma of column_offset_mv | range over samples (mV) |
|---|---|---|
| tt | 0.151 | -0.29 to 0.37 |
| slow_cold | 0.160 | -0.32 to 0.35 |
| fast_hot | 0.148 | -0.28 to 0.37 |

The limit is 1.5 mV sigma, and the budget is 0.83 mV.
