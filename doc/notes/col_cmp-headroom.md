# col_cmp: preamplifier headroom and input pair

## 1. Mirror load

The kit's pfet_01v8 needs Vsg of 1.16 V (tt) to 1.25 V (slow_cold) at 2.5 uA in strong
inversion (W=2, L=1). At 1.62 V that leaves the mirror node at 0.37 V against a tail node of
0.27 V, so the reference-side input device would leave saturation. The load is therefore
pfet_01v8_lvt (W=2, L=2), with Vsg of about 0.9 V at slow_cold and gm3/gm1 of 0.25 to 0.28.
The layout must draw the low-threshold implant on M1, M2, M3, M4, M5 and the low-threshold switches.

## 2. Input pair transconductance

The pair (nfet_01v8_lvt, W=6, L=0.5) works in weak inversion at about 2.7 uA per side. At 85 C
the thermal voltage caps gm/Id near 1/(n*Ut), about 22/V with n = 1.45, so the tail runs at 5.5 uA
(M0 at 1.1 times the width of the VB_TAIL diode) to keep gm1 above 50 uS there. The following
table lists the results (`cmp_stb`, schematic).

| corner | gm1_us | gm3_over_gm1 | loop_gain_db |
|---|---|---|---|
| tt | 60.8 | 0.262 | 35.9 |
| slow_cold | 66.0 | 0.276 | 34.7 |
| fast_hot | 54.6 | 0.254 | 36.3 |
| fast_hot at 1.62 V | 54.1 | | |

The first pair (nfet_01v8, W=50, L=0.4) gave 53.0 uS at fast_hot with a 5 uA tail.

## 3. Capacitance at X

The pair's gate adds to X. The ramp-to-X slope ratio read in `cmp_tran` 0.3 to 0.8 us before
the crossing gives C_X/Cs of 2.145 (tt), 2.127 (slow_cold) and 2.169 (fast_hot), so C_X is about
430 fF. The first pair gave 3.02 (tt), about 0.6 pF. The pair's gate cap is largest while the
preamplifier output is driven low (M1 in triode), which is the state that the slope measures.
