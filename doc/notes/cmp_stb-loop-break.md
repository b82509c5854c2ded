# cmp_stb: loop gain of the auto-zero loop

## 1. Method

The auto-zero loop runs from the preamplifier output through the switch to X and back into
the gate of M1, all on nets of col_cmp, with X its only port. No probe can be placed in
series with it without editing the cell, so `benches/cmp_stb.sp` drives VREFH with an AC
source and takes the loop gain from the follower's response H = v(X)/v(VREFH) as
T = H/(1 - H). This holds while the preamplifier's output current depends on X - VREFH alone,
that is while its common-mode transconductance is small next to gm1.

## 2. Check against a broken loop

A copy of col_cmp with the gate of M1 on its own pin was run once by hand with Tian's double
injection (voltage and current) at the gate, in the same bench. The copy was not kept.
The following table compares the two.

| corner | Tian UGF (MHz) | Tian PM (deg) | follower UGF (MHz) | follower PM (deg) |
|---|---|---|---|---|
| tt | 13.3 | 72.0 | 13.6 | 74.8 |
| slow_cold | 11.9 | 68.1 | 12.6 | 71.1 |
| fast_hot | 13.3 | 74.0 | 13.6 | 76.2 |

The follower method reads about 3 degrees high. The margin to the 60 degree limit is 8 degrees
or more either way.
