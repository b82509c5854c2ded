# ramp_gen: bottom of the span at fast_hot

## 1. Failing case

ramp_tran at fast_hot, on the schematic, trimmed to code 7 (160.9 mV/us): the ramp starts at
1.137 V and ends at 0.092 V, and trimmed_max_dev_mv reads 1.99 mV. The error against the fitted
line stays within 0.3 mV down to about 0.2 V and then grows to 0.31 mV at 0.154 V, 0.89 mV at
0.123 V and 1.99 mV at 0.092 V. ramp_stb at fast_hot reads a loop gain of 50.9 dB with RAMP at
0.092 V, the bottom of the span, against more than 60 dB required over the span.

## 2. Cause

VRS from bias_gen is 1.137 V at fast_hot (1.189 V at tt, 1.236 V at slow_cold), so 1.048 V of
span takes RAMP to 0.09 V. At 85 C the output sink, in weak inversion at 100 uA, leaves
saturation below about 0.15 V and the second stage's gain falls. With RAMP at 0.152 V, the end
of the span for VRS = 1.2 V, the same loop read 64.0 dB (ramp_stb at fast_hot with the bottom
level shift set to 0.99 V, run once and not kept).

## 3. Fix

Not fixed. In weak inversion the sink's saturation voltage does not fall with its width, so
a wider sink does not help. The span holds when VRS stays at 1.2 V over the corners, which is
a change in bias_gen. Until then the fast_hot ramp bends over roughly its last 60 counts
(inputs above about 0.95 V).
