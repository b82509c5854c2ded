.. ---------------------------------------------------------------------------
.. design_review.rst: findings of the design reviews and their covers
.. ---------------------------------------------------------------------------

=====================
reaslope design review
=====================

1. Method
=========

The plan was read against the specification by reviewers who had no part in it. They worked
concrete cases through it by hand (headroom, range, stability and start-up at the worst corner,
the logic's sequences, the budgets) and reported only faults that they could show, each with its
failing case. A second reading of the plan added two cases (K1, K2), and a review of the first
landed circuits, with short simulations at one corner at a time, added C1 to C8. Later work that
changed the plan was read the same way (V1). A review of the complete first circuit, with row runs
at a crossing of the specification's ranges, added D1 to D7, and a second reading of their fixes
added E1 to E5. The held sink gates that answer D1 changed the architecture and were reviewed
again (section 6). The plan was fixed after each reading and no limit was eased.

Each finding below names the fix and the test or run that covers it. A cover marked *open* does
not exist yet, and its item stands in signoff/pending. Figures are from the schematic.

2. Findings on the plan
=======================

The following table lists the findings on the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A dark column fired near count 24, so 1.0 V needed count 1024 at nominal gain; at slow_cold
       untrimmed 1.0 V never fires and the tester's 0.9 V level clips and under-trims.
     - Serious
     - The ramp starts 24 counts (LEAD) before code 0, so dark lands at code 4 +-3 in the row
       bench (trim code 16, first row after reset, passive loads on the other columns). The tester
       converts 0.1 V and 0.7 V and refuses a code of 1023 or an overflow. Untrimmed bench levels
       stop at 0.8 V.
     - ``row.dark_code`` (row ``dark_code``, 1 to 7) and ``row.columns_converted`` at every corner;
       the refusal in tools/trim.py, tested in tests/test_trim.py.
   * - R2
     - The first row after power-up reads a photodiode that was never reset, so every column reads
       1023.
     - Serious
     - The bench sensor holds RST on while the supplies ramp and releases it before row 1; a
       photocurrent sets each level over one row.
     - ``row.first_row_columns_converted`` (row ``startup``), from 0 V supplies.
   * - R3
     - A five-transistor OTA in unity feedback leaves about twice kT/C on X, so the noise total
       reaches 400-460 uV.
     - Serious
     - The noise estimate takes each term from .noise of its own phase, never plain kT/C for the
       OTA (see C3 for the circuit fix).
     - ``noise.az_uv`` and the other terms of benches/noise.sp.
   * - R4
     - The column's power left out the logic on the same rail; an ungated readout register costs
       74 uW a column.
     - Serious
     - The readout register loads through a clock gate at XFER. power.column_uw adds the logic's
       share from OpenSTA at the row's own activity.
     - ``power.logic_share_uw`` inside ``power.column_uw`` (tools/power.py).
   * - R5
     - A gain stage whose supply current steps at the flip moves AVSS by 0.38 mV for 64
       aggressors, 0.15-0.8 LSB at the victim.
     - Serious
     - The gain stage keeps its current across the flip (dummy leg). Analog and logic supplies
       have their own pins. The kickback bench puts the victim and aggressors at the far end of
       the rails.
     - ``cmp_tran.cs_current_step_ua`` (about -0.02 uA against 2 uA for a plain stage) and
       ``kickback.avss_step_mv``.
   * - R6
     - 10 uA from a 1 Mohm source into a diode loses 6% with a pin that drifts -1.5 mV/K, which
       moves the ramp current by up to 0.9% after trim.
     - Serious
     - A regulated-cascode input holds the IREF pin within 10 mV over temperature.
     - ``iref.iref_pin_drift_mv`` (row ``iref_pin_drift``, at most 10 mV); ``trim`` at every
       corner with the board source.
   * - R7
     - At slow_cold, VPIX 2.97 V, COL runs 0.35 to 1.45 V, and a sink needing 0.55 V leaves
       saturation above 0.87 V of input.
     - Serious
     - The sink's compliance is 0.35 V, PRE takes COL below 0.2 V; figures are referred to the
       measured difference at the pin.
     - ``sink.sink_ua`` at COL = 0.35 V (row ``sink_current``, at least 13.5 uA) and the row
       bench at slow_cold with its 0.8 V column.
   * - M1
     - The biases are held 7.75 us, not 6.4 us, and VREFH droop reaches the input times 2.15.
     - Minor
     - The budget uses both figures.
     - ``droop.vrefh_droop_mv`` (row ``hold_droop``, at most 0.05 mV).
   * - M2
     - With a 4-code pedestal, inputs from about 1.019 V to 1.024 V clip at nominal gain.
     - Minor
     - None in the circuit. The datasheet states the window and the conditions under which it
       holds.
     - README.md, section 3.
   * - K1
     - The lumped aggressor column passes mult=62 to the kit devices' mult only, which scales
       their mismatch and not their count, so 3 aggressors switch instead of 64 and a true shift
       of 5 LSB would read about 0.25 LSB.
     - Serious
     - Every block passes one count to both mult and m of each kit device, and puts no m= on a
       subcircuit of the project's own.
     - ``kickback.lumped_current_ratio`` (row ``kickback_lumped``, 61 to 63).
   * - K2
     - The IREF regulated-cascode loop has no stability bench; a hand estimate gives about 34
       degrees with the board source's 2 pF.
     - Serious
     - The loop is compensated and measured with the board source and a stated largest pin
       capacitance of 5 pF.
     - ``iref_stb.phase_margin_deg`` (row ``iref_phase_margin``, at least 55 degrees).

3. Findings on the first circuits
=================================

The following table lists the findings on the first landed circuits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - An instance written mult={N*mult} m={N*mult} takes N squared units, so every mirror ratio
       of bias_gen was squared (VBN branch 1.58 uA against 3.75 uA).
     - Serious
     - One local parameter per count, used for both mult and m, in every block.
     - ``bias.max_ratio_error_pct`` (row ``bias_ratio``, at most 5% at tt) prints every branch
       against its plan current at every corner.
   * - C2
     - The column sink carried about 1.1 uA, not 15 uA, and its bench tied VBN to a source and
       printed nothing.
     - Serious
     - The sink is a copy of the VBN branch in the same units, cascode included (4:1 at first,
       1:1 since V1); its bench is biased from bias_gen.
     - ``sink.sink_ua`` (row ``sink_current``).
   * - C3
     - The auto-zero term alone gave 440-590 uV at the input: about 4.3 kT/C on 0.62 pF, referred
       by C_X/Cs of 2.4-3.2.
     - Serious
     - A smaller input pair brings C_X to 429 fF; 2 pF on the preamplifier output during auto-zero
       cuts the OTA's share by its bandwidth.
     - ``cmp_tran.cx_over_cs`` (row ``cx_ratio``, at most 2.25), ``noise.az_uv``,
       ``cmp_stb.phase_margin_deg`` and ``cmp_tran.cmp_delay_ns`` rerun.
   * - C4
     - Inner nodes az, azb, smp and smpb were the ports AZ, AZB, SMP and SMPB, so each local driver
       latched its own control line.
     - Serious
     - Inner nodes renamed apart from the ports; every bench drives its control lines from
       sky130_fd_sc_hd cells.
     - ``cmp_tran.lines_latched`` (row ``control_lines``, 0), which read 2 with the old names.
   * - C5
     - At slow_cold the PMOS reference diode put pgate at 0.425 V, the copy's cascode in triode and
       IRAMP 2% off its trim point.
     - Serious
     - Low-threshold PMOS units at lower current density.
     - ``bias.pgate_v`` (row ``pgate_headroom``, at least 0.7 V) and ``bias.master_to_pin`` at
       every corner.
   * - C6
     - The ramp generator existed only in a note.
     - Serious
     - ramp_gen lands with ramp_stb and ramp_tran in the configuration.
     - ``ramp_stb.phase_margin_deg`` (row ``ramp_phase_margin``) and
       ``ramp_tran.trimmed_max_dev_mv`` (row ``ramp_line``, at most 1 mV) at every corner.
   * - C7
     - signoff/pending held one wildcard over every row.
     - Minor
     - One pending row per unmet row, with its measured figure.
     - signoff/pending, printed by CI.
   * - C8
     - cmp_tran, the cover of R5, was not in the configuration.
     - Minor
     - cmp_tran is a bench of the configuration.
     - ``cmp_tran`` at every corner.

4. Findings on later work
=========================

The following table lists the findings on changes made after the first circuits landed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - VBN settled on one diode unit (3.75 uA) with C/gm of 2.3 us. The first row after power-up
       converted 6 of 8 columns at tt, and in every row the precharge fired the start-up boost,
       so VBN fell 11 mV during the ramp.
     - Serious
     - The VBN branch is four units at 15 uA, a 1:1 copy of one sink, which settles in 0.56 us.
       The bias_gen budget of 80 uA is met at tt (79.8 uA).
     - ``row.first_row_columns_converted`` (row ``startup``) and ``kickback.vbn_row_drift_mv``
       (row ``vbn_row_drift``, within 2 mV), with the idle sinks as devices.
   * - V2
     - The datasheet left out the IREF shunt's return, the pixel drive, the black level's
       conditions, the frame bench's line sources and the undrawn wiring between the column's cells.
     - Minor
     - Each stated with its condition.
     - README.md, sections 1 to 3.

5. Findings on the complete first circuit
=========================================

The following table lists the findings on the complete first circuit and the second reading of
their fixes (E1 to E5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - The reset step of bright lines reached every other column's sink through the shared VBN and
       VCAS: 0.23 LSB for 64 lines at 0.8 V, about 1.1 LSB for a full bright frame. The kickback
       bench printed the difference of the line and firing terms.
     - Serious
     - Each column holds both sink gates on its own caps from count 200 (phase SNK), and the sinks
       return their current on their own ground SVSS (doc/notes/col_sink-line-levels.md). The
       kickback bench prints the firing and line terms apart, for held and shared comparator bias.
     - ``frame.frame_line_lsb`` (row ``frame_line``, at most 1 LSB, 0.25 printed as stretch);
       ``kickback.victim_firing_lsb``, ``kickback.victim_line_lsb`` and the same in
       ``kickback_shared``.
   * - D2
     - The noise estimate weighted RAMP and COL by the double-sampling difference alone up to
       10 GHz and read 436 uV at fast_hot.
     - Serious
     - Each term is weighted by the transfer of its own phase in tools/noise.py, the ramp current
       over its integration window, with the held sink's kT/C as a term.
     - ``noise.input_noise_uv`` (row ``noise``) and tests/test_noise.py.
   * - D3
     - The sign-off's longest run was the two-row bench at 26 minutes, and the whole took 207
       CPU-minutes on the schematic.
     - Serious
     - The kickback runs with shared comparator bias moved to their own bench. The row bench runs
       the power-up row and the converting row as two decks side by side (tools/row.py). The
       tester converts its two levels on a two-column form of the bank (bank2) from the
       operating point, about 3 minutes a conversion, and the power deck starts from the
       operating point and averages its second row. *Open*: the extracted column in the benches.
     - The time of the sign-off run named in the README; signoff/pending.
   * - D4
     - bias_gen's three servo loops had no stability row.
     - Minor
     - A servo stability bench with 256 columns' hold caps on each line.
     - ``servo_stb.phase_margin_deg`` (row ``servo_phase_margin``, at least 55 degrees).
   * - D5
     - The column offset was taken at tt alone.
     - Minor
     - ``make fpn-corners`` runs 30 samples at slow_cold and fast_hot.
     - doc/crossings.rst.
   * - D6
     - At ss, 85 C, 1.62 V the row converted 6 of 8 columns (4 of 8 in the first row) with the dark
       code at 15 (22).
     - Serious
     - *Open*: the delay bench prints the decision delay from dark to mid-scale on the bank's
       ramp. It varies by about one count over the levels and the corners, so the dark code's
       shift comes from elsewhere. At the ten crossings it follows the untrimmed slope of code 16
       (doc/crossings.rst, section 7), and the power-up row adds the settling of VRS_AZ (E4).
     - ``delay.delay_dark_counts`` and the rest of benches/delay.sp; ``make crossings``.
   * - D7
     - Every comparator fired for about 11 counts right after AZ opened.
     - Minor
     - PED rises one count after AZ opens (count 505). The band-limit switch XSo now opens on a
       slow edge (XId4 L=4 um), since its charge kicked ``out`` by 90 mV at fast_hot and took X
       below its auto-zero level, and the pedestal is 6.5 mV (doc/notes/col_cmp-az-flips.md).
     - ``delay.az_flips`` (row ``az_flips``, 0), met at every corner.
   * - E1
     - A sink gate held from count 488 freezes its kT/C into the sample, and a VCAS branch of
       3.75 uA needs three rows to charge 256 hold caps.
     - Serious
     - The hold ends at count 200, 304 counts before AZ opens. VCAS and VBN have start-up boosts,
       and SNK is high while the logic is in reset.
     - ``noise.held_sink_uv``; ``row.first_row_columns_converted`` (row ``startup``).
   * - E2
     - A stationary weighting of the ramp current's noise depends on where the sweep starts.
     - Serious
     - The ramp current's noise is weighted over its integration window.
     - tests/test_noise.py.
   * - E3
     - Each direction of D6 costs another row.
     - Serious
     - The pedestal's timing was moved instead (D7); D6 stays open.
     - As D6.
   * - E4
     - A power-up row that waits for VRS becomes about 20 us of simulation.
     - Serious
     - *Open*: no fast-settle mode of VRS yet.
     - signoff/pending, row ``vrs_settle``.
   * - E5
     - Low-impedance drive alone would need about 1.1 nF on VBN and as much on VCAS.
     - Minor
     - Not taken: the held gates answer D1 without it.
     - As D1.

6. Review of the held sink gates
================================

The held sink gates, their phase SNK, the VCAS start-up boost and the sinks' own ground SVSS
changed the architecture, so they were read by one reviewer with no part in them, who ran the
sink, frame, kickback and row benches and scratch decks of 256 held sinks from power-up. The
following table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - H1
     - With 0.5 pF on each held gate, VCAS and VBN drove 256 x 0.5 pF and about 269 pF. The VCAS
       boost's sense device shares the source resistor and lets go about 0.1 V below the level,
       and the branch's 3.75 uA charges only inside the SNK windows. At slow_cold the held sink
       carried 0.05 uA in the first row after power-up and 4.8 uA in the second; the row bench
       converted 4 of 8 columns in the first row and 7 of 8 in the second.
     - Serious
     - VBN is held on the source's own gate and VCAS on 0.1 pF, which the branches charge while
       the logic is in reset. On the same scratch deck the held sink then carries 19.6, 16.3 and
       15.8 uA in rows 1 to 3 at slow_cold. The boost's comment gives its true threshold.
     - ``row.first_row_columns_converted`` (row ``startup``) at every corner.
   * - H2
     - bank8's 248 idle sinks sit with their lines at SVSS, so the row and trim benches carry
       1/32 of the real SVSS current and leave out the idle sinks' charge cycling on VBN and VCAS
       at count 48.
     - Minor
     - *Open*: bank8's idle sinks on a lumped line, as in the kickback bank.
     - The kickback and frame benches model both.

The reviewer's cases that held: the sink current with SNK high (15.11 to 15.27 uA over seven
corners); the switches' charge when SNK falls (-0.2 to -0.37 % of the sink current); droop over the
hold at 85 C (at most 0.05 %); the PMOS VCAS switch at 1.62 V and -20 C; the full-frame line term
(0.049 LSB at slow_cold, 0.092 at ss, 85 C, 1.62 V); the kickback figures at slow_cold (victim shift
0.013 LSB); a column's own reset step into its own held gates (a gain of -0.16 to -0.22 % that bends
by about 0.3 LSB end to end, with 0.5 pF holds); the held sink's kT/C left after the 304 counts
(under 0.5 uV); the SVSS drop against VBN (the far sink 6 to 7 % low, as on the shared AVSS before);
the boosts, which fire only in the first rows; and the CPU time of the new benches (none over 12
minutes alone). These figures were taken with the 0.5 pF holds, before the fix of H1. With the
smaller holds the same scratch deck gives a self-step of -428 nA for a 0.75 V step at tt, against
-210 nA before, still a gain term of about 0.3 % that trim takes up. The sign-off run named in the
README gives the frame and kickback figures of the committed circuit.
