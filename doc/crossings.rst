.. ---------------------------------------------------------------------------
.. crossings.rst: corners, crossings and their figures
.. ---------------------------------------------------------------------------

==============================
reaslope corners and crossings
==============================

1. Operating range
==================

reaslope is specified from 1.62 to 1.98 V and from -20 to 85 C, over the ss, tt and ff process
corners, with the pixel supply VPIX at 3.3 V +-10 %. Sign-off judges every row at three corners,
which hold the worst cases of the plan but not every combination that the ranges allow. Before the
corners count as closed, each block's shortest bench is run once, outside CI, at the crossings of
those ranges.

The following table lists the sign-off corners and the crossings. The crossings are corners of
crossings/reaslope.toml, which includes signoff/reaslope.toml, so every bench and row of the
sign-off is available at them. CI runs only the configurations under signoff/, so it never runs a
crossing. A slow crossing keeps the slow corner's passives and VPIX 2.97 V, and a fast one the fast
corner's passives and VPIX 3.63 V. The last two crossings put the passives against the transistors.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 14 10 30

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Res, cap
     - VPIX (V)
     - Configuration
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - 3.30
     - sign-off
   * - slow_cold
     - ss
     - 1.62
     - -20
     - high
     - 2.97
     - sign-off
   * - fast_hot
     - ff
     - 1.98
     - 85
     - low
     - 3.63
     - sign-off
   * - ss_lv_cold
     - ss
     - 1.62
     - -20
     - high
     - 2.97
     - crossings (equal to slow_cold)
   * - ss_lv_hot
     - ss
     - 1.62
     - 85
     - high
     - 2.97
     - crossings
   * - ss_hv_cold
     - ss
     - 1.98
     - -20
     - high
     - 2.97
     - crossings
   * - ss_hv_hot
     - ss
     - 1.98
     - 85
     - high
     - 2.97
     - crossings
   * - ff_lv_cold
     - ff
     - 1.62
     - -20
     - low
     - 3.63
     - crossings
   * - ff_lv_hot
     - ff
     - 1.62
     - 85
     - low
     - 3.63
     - crossings
   * - ff_hv_cold
     - ff
     - 1.98
     - -20
     - low
     - 3.63
     - crossings
   * - ff_hv_hot
     - ff
     - 1.98
     - 85
     - low
     - 3.63
     - crossings (equal to fast_hot)
   * - ss_rc_low
     - ss
     - 1.62
     - -20
     - low
     - 2.97
     - crossings
   * - ff_rc_high
     - ff
     - 1.98
     - 85
     - high
     - 3.63
     - crossings

2. Running the crossings
========================

``make crossings`` runs every bench of ``CROSSING_BENCHES`` at every corner of ``CROSSINGS``, each
run in its own folder build/crossings/CROSSING/BENCH, at most ``CROSSING_JOBS`` (3) at once and one
ngspice process a run. crossings/collect.py then reads each run's log and writes figures.csv (every
figure a deck printed), figures.md (the same, one column a crossing), rows.csv (the verdict of
every row at every crossing) and broken.csv (the runs that failed) into build/crossings. A run that
did not finish, printed no figures, or printed figures that its deck log does not hold is listed as
failed, and a row that signoff left unmeasured counts as not met. The target exits non-zero when
any run failed or any row was not met. Rows that the configuration holds at typical alone
(bias_ratio, row_tt) are printed but not judged at a crossing. Both variables can be narrowed on
the command line, for example ``make crossings CROSSINGS=ss_lv_hot CROSSING_BENCHES=row``.

The following table gives the run time of each block bench at tt on one core, measured on this
machine while it was shared with other jobs.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Bench
     - Time (s)
   * - sink
     - 4
   * - bias
     - 25
   * - iref
     - 29
   * - trim_dac
     - 8
   * - droop
     - 4
   * - cmp_tran
     - 13
   * - cmp_stb
     - 2
   * - ramp_stb
     - 16
   * - ramp_tran
     - 28
   * - servo_stb
     - 3

The ten block benches at the ten crossings took 21.7 minutes one run at a time. One row bench run
took 33.6 minutes at ss_lv_hot on one core of the shared machine, so the row bench at all ten
crossings takes about two hours at three runs at once.

3. Bias servo stability
=======================

bias_gen drives VB_TAIL, VB_CS and VREF through native followers whose common gate is set by a
servo loop: a replica follower, a servo device of the column's geometry and a compensation
capacitor on the gate. benches/servo_stb.sp holds bias_gen at its operating point at trim code 16,
with the board reference and 5 pF on the IREF pin, and loads each line as the bank does: 500 ohm
and 2 pF of line, then the sample switches and 0.5 pF hold capacitors of 256 columns (col_sbias
with mult=256) with SMP high. Each loop is opened at its gate lead (XRtail_lead, XRcs_lead,
XRvref_lead). The lead is replaced by a copy of the same kit resistor in series with a voltage
injection source, with a current injection source on the follower side, and the loop gain is taken
from Middlebrook's double injection, one loop at a time with the other two closed. The bench checks
that the break moves no line by more than 0.1 mV and that it reads a known loop, with source and
load impedances of the same order, within 0.5 deg of its closed-form margin. It prints
vb_tail_pm_deg, vb_cs_pm_deg, vref_pm_deg and their least, phase_margin_deg, which the row
servo_phase_margin holds at 55 deg or more.

The following table gives the figures of ``signoff sim signoff/reaslope.toml servo_stb`` at the
three sign-off corners, run on a clean clone of commit 5e59bf5, from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 12 12

   * - Corner
     - VB_TAIL PM (deg)
     - VB_TAIL UGF (MHz)
     - VB_CS PM (deg)
     - VB_CS UGF (MHz)
     - VREF PM (deg)
     - VREF UGF (MHz)
   * - tt
     - 72.2
     - 10.2
     - 81.1
     - 8.95
     - 82.6
     - 3.31
   * - slow_cold
     - 71.6
     - 9.91
     - 80.9
     - 8.61
     - 82.9
     - 3.16
   * - fast_hot
     - 72.5
     - 10.4
     - 81.2
     - 9.24
     - 82.3
     - 3.48

The VB_TAIL loop has the least margin. Its servo device (W=4 L=2) has the largest gate of the
three, and that gate loads the source of the replica follower. Note that the servo margins printed
by benches/iref_stb.sp read higher (88.7, 88.5 and 84.2 deg at tt). That bench opens the loops with
a large inductor and injects at the servo gate, so the follower's source is no longer loaded by the
gate and the lead. The same inductor break placed in servo_stb.sp, with its loads and with the
three loops open at once as in iref_stb.sp, was run once by hand at the three corners and not kept.
It gave 88.8 to 88.9 deg (VB_TAIL), 88.6 to 88.8 deg (VB_CS) and 86.3 to 87.0 deg (VREF), so the
difference comes from the break and not from the loads.

The same loading makes the VB_TAIL loop sensitive to capacitance on the servo gate. With 0.5 pF
added from the gate to ground in a copy of servo_stb.sp, run once by hand at tt and not kept, the
VB_TAIL margin fell from 72.2 to 28.0 deg and its unity-gain frequency from 10.2 to 5.0 MHz, while
the other two loops moved by less than 0.5 deg. The servo gate and its lead must therefore be drawn
short, and the row is to be run again on the extracted bias_gen.

4. Fixed-pattern offset at the extreme corners
==============================================

The fpn bench runs two complete columns on one ramp and prints (offset A - offset B)/sqrt 2 for
each mismatch sample. The row fpn_offset holds its sigma over 30 fixed-seed samples at 1.5 mV or
less. ``make fpn-corners`` runs the 30 samples at slow_cold and at fast_hot and prints the sigma of
each. One sample takes about 6 s on one core at slow_cold, and the target took 2.8 minutes on two
cores.

The following table gives the figures of ``make fpn-corners`` on a clean clone of commit
259ec84, from the schematic. The tt figure comes from ``signoff sim signoff/reaslope.toml fpn
--corner tt --samples 30`` on the same clone.

.. list-table::
   :header-rows: 1
   :widths: 20 22 28 30

   * - Corner
     - Sigma (mV)
     - Range of samples (mV)
     - Run
   * - tt
     - 0.137
     - -0.236 to 0.294
     - signoff sim, 259ec84
   * - slow_cold
     - 0.139
     - -0.246 to 0.272
     - make fpn-corners, 259ec84
   * - fast_hot
     - 0.145
     - -0.236 to 0.345
     - make fpn-corners, 259ec84

The sigma at the extreme corners lies within 0.008 mV of the tt figure, against a limit of 1.5 mV.

5. Block benches at the crossings
=================================

The ten block benches (sink, bias, iref, trim_dac, droop, cmp_tran, cmp_stb, ramp_stb, ramp_tran
and servo_stb) were run at the ten crossings by ``make crossings`` with ``CROSSING_BENCHES`` set to
them and one run at a time, on a clean clone of commit 5e59bf5. Every figure below is from the
schematic. Every bench ran at every crossing and printed its figures, and every row that signoff
judged was met. The hold_droop row was left unmeasured at ss_hv_cold and ff_hv_cold (section 5.3).

5.1 Slow crossings
------------------

The following table gives each row's figure at the slow crossings, from that run.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 12 12 12

   * - Row
     - Limit
     - ss_lv_cold
     - ss_lv_hot
     - ss_hv_cold
     - ss_hv_hot
     - ss_rc_low
   * - sink_current (uA)
     - >= 13.5
     - 15.13
     - 15.07
     - 15.17
     - 15.10
     - 15.07
   * - pgate_headroom (V)
     - >= 0.7
     - 0.823
     - 0.976
     - 1.183
     - 1.336
     - 0.820
   * - iref_pin_drift (mV)
     - <= 10
     - 1.49
     - 1.49
     - 1.49
     - 1.49
     - 1.49
   * - trim_step_min (%)
     - >= 1.0
     - 1.279
     - 1.272
     - 1.282
     - 1.282
     - 1.280
   * - trim_step_max (%)
     - <= 1.3
     - 1.282
     - 1.282
     - 1.282
     - 1.282
     - 1.282
   * - hold_droop (mV)
     - <= 0.05
     - 0.0036
     - 0.0063
     - not measured
     - 0.0041
     - 0.0046
   * - cx_ratio
     - <= 2.25
     - 2.127
     - 2.127
     - 2.127
     - 2.128
     - 2.174
   * - cmp_phase_margin (deg)
     - >= 60
     - 87.2
     - 82.9
     - 85.4
     - 85.4
     - 87.8
   * - ramp_phase_margin (deg)
     - >= 55
     - 82.7
     - 75.9
     - 84.0
     - 76.9
     - 73.2
   * - ramp_line (mV)
     - <= 1.0
     - 0.114
     - 0.228
     - 0.082
     - 0.162
     - 0.217
   * - servo_phase_margin (deg)
     - >= 55
     - 71.6
     - 73.2
     - 71.8
     - 73.4
     - 67.9

trim_monotonic read 1 and control_lines read 0 at every crossing. The bias_ratio figure, a row at
typical alone, lay between 1.31 and 1.69 % at the slow crossings.

5.2 Fast crossings
------------------

The following table gives each row's figure at the fast crossings, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 12 12 12

   * - Row
     - Limit
     - ff_lv_cold
     - ff_lv_hot
     - ff_hv_cold
     - ff_hv_hot
     - ff_rc_high
   * - sink_current (uA)
     - >= 13.5
     - 15.23
     - 15.19
     - 15.26
     - 15.23
     - 15.23
   * - pgate_headroom (V)
     - >= 0.7
     - 0.984
     - 1.137
     - 1.344
     - 1.497
     - 1.502
   * - iref_pin_drift (mV)
     - <= 10
     - 1.31
     - 1.31
     - 1.31
     - 1.31
     - 1.32
   * - trim_step_min (%)
     - >= 1.0
     - 1.281
     - 1.280
     - 1.282
     - 1.282
     - 1.282
   * - trim_step_max (%)
     - <= 1.3
     - 1.282
     - 1.282
     - 1.282
     - 1.282
     - 1.282
   * - hold_droop (mV)
     - <= 0.05
     - 0.0031
     - 0.0056
     - not measured
     - 0.0037
     - 0.0027
   * - cx_ratio
     - <= 2.25
     - 2.174
     - 2.174
     - 2.175
     - 2.175
     - 2.128
   * - cmp_phase_margin (deg)
     - >= 60
     - 84.2
     - 85.2
     - 86.6
     - 86.6
     - 87.0
   * - ramp_phase_margin (deg)
     - >= 55
     - 72.8
     - 67.8
     - 73.5
     - 68.3
     - 77.0
   * - ramp_line (mV)
     - <= 1.0
     - 0.226
     - 0.458
     - 0.199
     - 0.398
     - 0.247
   * - servo_phase_margin (deg)
     - >= 55
     - 70.9
     - 72.4
     - 71.1
     - 72.5
     - 75.7

The bias_ratio figure lay between 1.94 and 2.65 % at the fast crossings. The least margins are
those of the ramp amplifier at ff_lv_hot (67.8 deg, 12.8 deg above its row) and of the VB_TAIL
servo at ss_rc_low (67.9 deg), where the low capacitor corner raises that loop's unity-gain
frequency from 9.9 MHz (ss_lv_cold) to 12.2 MHz. The ramp's deviation from a line is largest at
ff_lv_hot (0.458 mV), fast and hot at low supply.

The untrimmed ramp slope follows the capacitor corner, so the trim code that ramp_tran picks
depends on the passives rather than on the transistors. The following table gives it, from the same
run.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Crossings
     - Untrimmed slope (mV/us)
     - Trimmed slope (mV/us)
     - Trim code
   * - ss_lv_cold to ss_hv_hot, ff_rc_high (cap high)
     - 144.2 to 145.3
     - 159.0 to 160.2
     - 24
   * - ss_rc_low (cap low)
     - 182.2
     - 161.2
     - 7
   * - ff_lv_cold to ff_hv_hot (cap low)
     - 182.8 to 183.1
     - 159.5 to 159.9
     - 6

5.3 Rows left unmeasured
------------------------

At ss_hv_cold and ff_hv_cold the droop bench printed vrefh_droop_mv = 0.0013 and 0.0004 mV. signoff
left the row hold_droop unmeasured there, because a figure that far below a lone limit of 0.05 mV
looks as if it lacked its unit's prefix, and the run exited with status 1. The held VREFH does
droop that little at a cold crossing with the high supply, so the droop bench's entry in
signoff/reaslope.toml needs ``as_printed = ["vrefh_droop_mv"]`` before the row can be judged there.
Until then ``make crossings`` counts the row as not met at these two crossings.

6. Row bench at ss, 85 C, 1.62 V
================================

The row bench runs the eight-column bank through two rows from power-up at trim code 16. It was run
once at ss_lv_hot (ss, 1.62 V, 85 C, res and cap high, VPIX 2.97 V), the crossing of finding D6, by
``make crossings CROSSINGS=ss_lv_hot CROSSING_BENCHES=row`` on a clean clone of commit 5e59bf5.
Three rows are missed there. The following table gives the rows, from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Row
     - Figure
     - Limit
     - Value
   * - row_function
     - row.columns_converted
     - >= 8
     - 6 (missed)
   * - startup
     - row.first_row_columns_converted
     - >= 8
     - 4 (missed)
   * - dark_code
     - row.dark_code
     - 1 to 7
     - 15 (missed)
   * - row_tt
     - row.max_code_error_lsb
     - <= 20 at tt
     - 79.84 (not judged here)

The following table gives each column's input at the pin and its code in both rows, from the same
run. The codes are untrimmed, and the slope at this capacitor corner is about 10 % below nominal.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Column
     - Input, row 2 (mV)
     - Code, row 1
     - Code, row 2
   * - 0
     - 1.78
     - 22
     - 15
   * - 1
     - 13.42
     - 35
     - 28
   * - 2
     - 48.23
     - 73
     - 65
   * - 3
     - 74.22
     - 102
     - 94
   * - 4
     - 216.8
     - 262
     - 252
   * - 5
     - 356.1
     - 416
     - 406
   * - 6
     - 458.3
     - 530
     - 519
   * - 7
     - 558.4
     - 641
     - 629

The figures equal those of finding D6 (6 of 8 columns, 4 of 8 in the first row, a dark code of 15
and of 22 in the first row). The three rows stay missed at this crossing until the fix of D6 lands.

7. Decision delay and dark code at the crossings
=================================================

The delay bench was run at the ten crossings on commit b35a4eb (slow az_late edge, 6.5 mV
pedestal) by ``signoff sim -j 5 crossings/reaslope.toml delay --corner`` with the ten names. The
bench holds trim code 16, so its slope is the untrimmed one. The following table gives its
figures (schematic).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay near dark (counts)
     - Delay spread, dark to 0.5 V (counts)
     - Slope at the start (mV a count)
     - Dark code
     - Comparators firing after AZ
   * - ss_lv_cold
     - 10.33
     - 0.90
     - 0.74
     - 1.35
     - 0
   * - ss_lv_hot
     - 11.48
     - 0.74
     - 0.66
     - 6.58
     - 0
   * - ss_hv_cold
     - 10.91
     - 0.71
     - 0.74
     - 3.26
     - 0
   * - ss_hv_hot
     - 12.32
     - 0.65
     - 0.67
     - 6.71
     - 0
   * - ff_lv_cold
     - 8.67
     - 0.56
     - 1.04
     - -1.05
     - 0
   * - ff_lv_hot
     - 9.54
     - 0.50
     - 0.95
     - 2.00
     - 0
   * - ff_hv_cold
     - 9.14
     - 0.54
     - 1.04
     - -0.76
     - 0
   * - ff_hv_hot
     - 10.27
     - 0.43
     - 0.96
     - 2.89
     - 0
   * - ss_rc_low
     - 8.75
     - 0.99
     - 1.03
     - -3.85
     - 0
   * - ff_rc_high
     - 12.30
     - 0.32
     - 0.68
     - 8.36
     - 0

No comparator fires after AZ at any crossing, and the delay varies by less than one count from
dark to 0.5 V at each. The dark code follows the untrimmed slope: it is below code 1 where the
slope is near 1.04 mV a count and above code 7 at ff_rc_high (0.68 mV a count). A die is trimmed
at 27 C and 1.8 V at its own process corner, and the trimmed gain error was at most 0.34% at the
three sign-off corners (run of 26f21fc), so these figures overstate the spread of a trimmed part.
The trimmed slope was not run at the crossings. The row benches at the
crossings still hold code 16, and finding D6 stays open until they run at the tester's code.

8. Not yet run
==============

The row bench has been run at ss_lv_hot alone, at commit 5e59bf5. Since commit 45d6ef4 it runs
the power-up row and a converting row from the operating point side by side (tools/row.py), with
the held sink gates, the sinks' own ground and the pedestal at count 505. In that form it was run
once at ss_lv_hot, on the circuit of commit 2ffbb4b (``signoff sim crossings/reaslope.toml row
--corner ss_lv_hot``), and still converted 6 of 8 columns, 4 of 8 in the first row, with a dark code
of 11 in the converting row and 18 in the power-up row. Commit 04f7c0b then slowed the band-limit
switch's edge and cut the pedestal to 6.5 mV (doc/notes/col_cmp-az-flips.md); the row bench has not
been run at any crossing since, and is to run at all ten after the circuit changes that follow
finding D6. The bias_gen servo bench covers the three line servos
that bias_gen holds. A follower on VBN or VCAS would add a fourth loop, which joins the bench.
