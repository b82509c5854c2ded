# col_sink: mirror ratio and precharge

## 1. Failing case

The design review of the first landed circuits (finding C2) found the column sink carrying
about 1.1 uA instead of 15 uA when biased from bias_gen with COL at 0.35 V. Its source (W=2 L=4)
had half the W/L of the VBN diode (W=2 L=2) where four times was needed, its cascode was twice
the bias cascode, and the sink bench tied VBN to a fixed 0.6 V and printed no figure.

## 2. Fix

The source is four units of the VBN device and the cascode four units of the VBN cascode
(nfet_g5v0d10v5 W=2 L=0.5), each count one local parameter used for both mult and m. The
source drain then sits at the reference drain voltage. The VBN device was W=2 L=2 here and is
now W=4 L=4 for its flicker noise (bias_gen-noise.md), which puts the drain at about 0.26 V at
tt with the new VCAS reference and leaves the cascode 0.09 V at COL = 0.35 V. The precharge device (nfet_g5v0d10v5 W=8 L=0.5) has
PRE as its gate, because the block has no logic supply.

## 3. Results

benches/sink.sp biases the sink from bias_gen (board source on IREF, trim code 16 from tie
cells) and forces COL at 0.35 V and at 1.45 V, the ends of the slow_cold window. For the
precharge, the column line (33.8 pF, 5.9 kohm) starts at 1.45 V and PRE comes from a
sky130_fd_sc_hd__buf_8 that also drives 7.5 pF of line and the other columns' gates. pre_mv is
COL 0.3 us after PRE crosses mid-supply, and pre_far_mv is the far end of the line. The
following table gives the schematic figures at commit 3faa0cd.

| Figure       | tt    | slow_cold | fast_hot |
|--------------|-------|-----------|----------|
| sink_ua      | 15.18 | 15.13     | 15.23    |
| sink_top_ua  | 15.33 | 15.24     | 15.49    |
| pre_mv       | 9.2   | 11.5      | 8.8      |
| pre_far_mv   | 83.6  | 96.7      | 80.3     |

The sink stays within 15 uA +-10% at both ends of the window at every corner, and PRE takes
COL below 0.2 V in 0.3 us. At fast_hot with the supply at 1.62 V, run once, sink_ua read 15.19
and pre_mv 13.2. Each column now loads VBN with 385 fF of gate, against 96 fF with the W=2 L=2
source.

The VBN branch has since become four units at 15 uA, a 1:1 copy of one sink
(bias_gen-vbn-settling.md); the figures above are of the commit named here.
