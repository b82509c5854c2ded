# col_cmp: preamplifier headroom and input pair

## 1. Mirror load

The kit's pfet_01v8 needs Vsg of 1.16 V (tt) to 1.25 V (slow_cold) at 2.5 uA in strong
inversion (W=2, L=1). At 1.62 V that leaves the mirror node at 0.37 V against a tail node of
0.27 V, so the reference-side input device would leave saturation. The load is therefore
pfet_01v8_lvt (W=2, L=2), with Vsg of about 0.9 V at slow_cold and gm3/gm1 of 0.24 to 0.25.
The layout must draw the low-threshold implant on M3, M4, M5 and the low-threshold switches.

## 2. Input pair transconductance

The pair (W=50, L=0.4, W*L = 20 um2) works in weak inversion at 2.4 uA per side. Its gm is
60.5 uS at tt and 67.7 uS at slow_cold, but 53.0 uS at fast_hot (`cmp_stb.gm1_us`). At 85 C
the thermal voltage caps gm/Id near 1/(n*Ut), about 22/V with n = 1.45, so 60 uS at 2.5 uA
cannot be reached there by any size. Reaching it would need about 5.5 uA in the tail.

## 3. Capacitance at X

The pair's gate adds to X. The ramp-to-X slope ratio read in `cmp_tran` 0.3 to 0.8 us before
the crossing gives C_X/Cr of 3.02 (tt), 2.87 (slow_cold) and 3.19 (fast_hot), so C_X is about
0.6 pF rather than 430 fF. The pair's gate cap is largest while the preamplifier output is
driven low (M1 in triode). The input-referred auto-zero and comparator noise scale with C_X/Cs.
