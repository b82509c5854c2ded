# ramp_gen: bottom of the span at fast_hot

## 1. Failing case

ramp_tran at fast_hot, on the schematic, trimmed to code 7 (160.9 mV/us), with bias_gen as it
stood before VRS was raised: the ramp started at 1.137 V and ended at 0.092 V, and
trimmed_max_dev_mv read 1.99 mV. The error against the fitted line stayed within 0.3 mV down
to about 0.2 V and then grew to 0.31 mV at 0.154 V, 0.89 mV at 0.123 V and 1.99 mV at
0.092 V. ramp_stb at fast_hot read a loop gain of 50.9 dB with RAMP at 0.092 V, against more
than 60 dB required over the span.

## 2. Cause

VRS was 1.137 V at fast_hot, so 1.048 V of span took RAMP to 0.09 V. At 85 C the output sink,
in weak inversion at 100 uA, leaves saturation below about 0.15 V and the second stage's gain
falls. A wider sink does not help, since in weak inversion its saturation voltage does not
fall with its width.

## 3. Fix

bias_gen now sets VRS to 1.25 V at tt and 1.19 V at fast_hot, and ramp_gen is unchanged. The
current figures at fast_hot, on the schematic, are listed below.

| Figure                          | Value  |
|---------------------------------|--------|
| ramp_tran trimmed_code          | 7      |
| ramp_tran trimmed_end_v         | 0.145  |
| ramp_tran trimmed_max_dev_mv    | 0.70   |
| ramp_stb ramp_bottom_v          | 0.148  |
| ramp_stb dc_gain_db             | 63.5   |

The span therefore depends on VRS staying at or above about 1.19 V over the corners.
