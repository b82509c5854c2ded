# col_cmp: constant-current gain stage

## 1. Design

The gain stage is a low-threshold PMOS (M5) over the 2 uA load M6, which is a copy of the
VB_CS bias diode (W=2, L=2). A cascode (MC) holds the drain of M6 near 0.3 V in both states,
and a dummy leg (MD, from VDD to the stage output cs) takes over the current of M6 when M5
turns off. The gates of MC and MD sit on a local node (hold, 100 fF) that is sampled from the
preamplifier output (0.9 V) during auto-zero.

## 2. Failures met and their fixes

The following failures were seen in `benches/cmp_tran.sp` (flip at about 6.64 us).

| case | cause | fix |
|---|---|---|
| step of -0.39 uA at tt, a plain clamp MD (gate on VBCH) and no cascode | M6 ran from Vds 1.77 V to 0.16 V across the flip, and its output conductance alone moved its current by 0.3 uA | cascode MC under cs |
| step of -0.32 uA at tt with MD W=16 on VBCH | MD's overlap and channel charge pulled VBCH down by 11.6 mV at the flip, so M6 lost 0.3 uA | MC and MD gates moved to the local sampled node; only M6 sits on VBCH |
| step of -0.12 uA at fast_hot | the NOR's PMOS (L=0.15) leaked 83 nA at 85 C with cs at VDD | NOR PMOS at L=0.35, its cs NMOS at L=1 |
| supply 21 uA at fast_hot after the flip | a PMOS half in the sampling switch of the hold node leaked from the output (now at VDD) into hold, lifting cs into the NOR's crowbar region | lone low-threshold NMOS for that switch |

## 3. Result

The comparator's supply current now changes by -0.024, -0.033 and -0.008 uA across the flip at
tt, slow_cold and fast_hot (`cmp_tran.cs_current_step_ua`, mean 1.0 to 0.6 us before the flip
against 0.3 to 0.5 us after it, schematic). A plain stage would step by 2 uA.
