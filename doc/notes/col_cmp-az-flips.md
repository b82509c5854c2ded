# col_cmp: comparators firing as AZ opens

## 1. Failing case

The delay bench at slow_cold and fast_hot (commit 45d6ef4, schematic) counted 7 of 7 columns whose
CMPO rose between AZ opening (count 504) and the ramp's start (count 680). At fast_hot each
comparator fired about three counts after AZ opened and fell back about ten counts later. The
latch is cleared while RRST is high, so no code was lost, but 256 comparators switching together
during the pixel reset is a kick on RAMP and X that the row does not need.

## 2. Cause

A copy of the delay deck at fast_hot, saving X, the preamplifier output and the gain stage's gate
of one column, shows the sequence below (times after the AZ edge).

| Time (ns) | Event |
|---|---|
| 0 to 1.6 | AZ switch opens, X moves by less than 1 mV |
| 2.3 to 2.7 | `out` falls by 90 mV, X by 6 mV and RAMP by 5 mV |
| 3 to 26 | `out` rises 60 mV above its auto-zero level and CMPO rises |
| 6.3 | PED rises, and RAMP climbs over the next 60 ns |
| about 65 | X is above its auto-zero level again and CMPO falls |

The 90 mV step on `out` is the channel charge of XSo (W=10 um), the switch that joins the 2 pF
band-limit cap, released by the falling edge of az_late. The two inverters behind az_gate that
make az_late had L=1 um, which at fast_hot gives a sharp edge. With 256 columns the kick reaches
RAMP as well, and X is taken below its auto-zero level before the pedestal arrives.

## 3. Attempts

Each attempt was run on a copy of the delay deck at fast_hot (deck of commit 2ffbb4b) with one
change.

| Change | Comparators firing | Remark |
|---|---|---|
| PED at count 504 | 7 | RAMP's pedestal rises over 60 ns, after the dip |
| PED at count 503 | 7 | as above |
| XSb2 L 0.35 to 0.15 um | 7 | gate step 16 mV instead of 21 mV, `out` still dominates |
| XSo W 10 to 2 um | 7 | CMPO high for 35 ns instead of 64 ns |
| XId4 L 1 to 4 um | 0 | X falls by 0.4 mV at most |

## 4. Fix

XId4, the NMOS that pulls az_late low, is drawn with L=4 um (analog/col_cmp.spice, layout/column.py).
az_late now falls slowly, so XSo's charge leaves while the preamplifier still holds `out`.

The kick had been taking about 3.6 mV off the charge that X keeps, so with the slow edge the dark
column moved from code 4.5 to codes 10.4, 11.1 and 9.5 (delay bench, tt, slow_cold, fast_hot). The
pedestal, VRS less VRS_AZ in bias_gen, was cut from 14.0 mV to 8.2 mV (XRped L 7.06 to 4.1 um,
XRtop lengthened so that VRS stays at its level), which gave codes 4.2, 3.6 and 4.4 on the delay
bench. In the row bench at slow_cold the dark column of the power-up row then read code 9, five
codes above the converting row, because VRS_AZ is still settling when AZ opens in the first row
(finding E4). A copy of both row decks at slow_cold with that pedestal, saving the bias nets, gave
the levels below (V); the power-up row starts 3 us after the supplies start to ramp.

| Count of the first row | 0 | 200 | 503 | 679 |
|---|---|---|---|---|
| VRS, power-up row | 1.0357 | 1.2765 | 1.2813 | 1.2824 |
| VRS_AZ, power-up row | 0.9590 | 1.2657 | 1.2708 | 1.2721 |
| RAMP, power-up row | 0.8661 | 1.2579 | 1.2631 | 1.2750 |
| RAMP, converting row | 1.2658 | 1.2659 | 1.2660 | 1.2765 |

The start-up boost brings VRS within about 7 mV by count 200, and the rest settles with the
level's 1.7 us time constant (20 pF on VRS and on VRS_AZ), so the ramp that X samples when AZ
opens is 2.9 mV below that of a settled row. The pedestal was therefore set to 6.5 mV (XRped
L=3.27 um, XRtop L=201.69 um).
In the same run the delay bench gave dark codes of 2.36, 1.35 and 2.89, so the window (1 to 7)
keeps less than half a code at slow_cold below the converting row. Settling VRS_AZ before the
first row (E4) would let the pedestal return to about 8 mV.

`signoff run signoff/reaslope.toml` on a copy of the project with these changes (commits up to
d2138b3 plus the fix, schematic) met every built row. The figures that moved are listed below
against the sign-off run of 45d6ef4.

| Row | 45d6ef4 | With the fix |
|---|---|---|
| az_flips | 7 (slow_cold, fast_hot) | 0 at every corner |
| dark_code | 5, 2, 3 (tt, slow_cold, fast_hot) | 3, 2, 3 |
| frame_line | 0.205 LSB | 0.055 LSB |
| victim_shift | 0.073 LSB | 0.032 LSB |
| row_tt | 11.78 LSB | 13.74 LSB |
| startup | 8 at every corner | 8 at every corner |

## 5. At the crossings

The delay bench with L=4 um and the 8.2 mV pedestal gave dark codes of 8.78 at ss_lv_hot, 0.77 at
ff_hv_cold and -2.06 at ss_rc_low (crossings/reaslope.toml). Before the fix the same bench gave 8.66
at ss_lv_hot, and at ss_rc_low CMPO was still high when the ramp started, so the bench measured no
delay. With 6.5 mV each figure is expected about 1.7 codes lower, which was not run, so ff_hv_cold and
ss_rc_low would read a dark column below code 1. The spread between crossings comes from the
untrimmed slope of the bench and from VRS, and stays open under finding D6.
