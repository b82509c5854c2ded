# Column core layout

The four leaf cells of the column core are drawn by layout/column.py (gdstk) and checked by
signoff/column.toml. Every transistor cell uses the same scheme: each device is one diffusion strip
with its gates across it, every gate has its own poly contact above the strip, and every terminal
rises on met1 to a met2 track of its net in a channel over the row. Cells with more than one row
join the rows' channels with met3 links at the left edge. MIM caps lie under the device row and
reach the channel on a met3 riser (bottom plate) and a met4 riser (top plate). doc/column_layout.png
shows the cells stacked in the 55 um pitch (layout/plot.py).

`make layout` draws the GDS and then runs layout/extracted.py, which extracts each cell with
`signoff extract signoff/column.toml CELL` and writes build/extracted_mult/CELL.spice for the
levels above (section 3). `make test` runs `signoff run signoff/column.toml` (DRC, LVS, the
cds_ratio row and the planted pair fault) ahead of the main configuration.

## 1. Cells

The table gives each cell as drawn at commit 600a2ba, with `signoff run signoff/column.toml`.

| Cell | Width (um) | Height (um) | Area (um2) | DRC | LVS |
|---|---|---|---|---|---|
| col_cds | 44.06 | 31.82 | 1402 | clean | match |
| col_sbias | 52.04 | 27.65 | 1439 | clean | match |
| col_cmp | 53.13 | 65.81 | 3497 | clean | match |
| col_sink | 43.35 | 20.69 | 897 | clean | match |

## 2. Structures

### 2.1 col_cds

Cs and Cr are four 4.81 um MIM units each (50 fF, 199.7 fF a side in the model), in two rows of
the pattern S R R S over R S S R, so both centroids fall on the array's centre. A ring of sixteen
dummy units surrounds them, each with its top plate tied to its own bottom plate through a 2 um
met4 pad. The dummies and a met5 shield form one net, tied to the substrate by a tap. The shield
covers the dummy ring and leaves a window 1 um wider than the active units on each side, and a
3 um slot over the X spine. No dummy bridge runs under the spine. COL and RAMP run on met2 in the
channels between rows and leave on opposite sides, so X meets RAMP only through Cr.

### 2.2 col_cmp

The analog row is one run of every device on `out`: XSc, XSo, the input pair, XSa1, XSa2 and the
mirror, with the tail device M0 after it. The pair is drawn BAAB on one diffusion (each of XM1 and
XM2 as two 3 um fingers) with a lone dummy gate at each end, so both XM1 fingers share the middle
drain and `out` has a single region there. The mirror is drawn likewise, with its `out` drain
first. XCh, XCramp, XCc and XCaz lie under the row in that order, so XCramp and XCc sit under the
run. XCc's top plate rises on met4 straight to `gate` in the output row, which needs no link.

X is the lowest track of the analog row, with an empty track and then VSS above it, under a met4
shield tied by its own via stack past the end of X. The row is placed so that no cap riser passes
under X, and the script stops if one does. VREFH, VBTH and VBCH are short tracks that end at their
devices, clear of the stubs of the switch gates. VREFH and VBTH lie above VDD beside the band-limit
hold, away from `out`, `tail`, `mir` and `hold`, which step when the comparator fires, and VBCH lies
between VSS and VDD in the output row.

The output row holds the cs stage (M6, MC, MD, XSb1, XSb2, M5) and the output NOR, clustered about
the well edge, with `cs` the lowest track of its channel.

### 2.3 col_sink

col_sink is drawn from the netlist of commit 45d6ef4. Its ports are listed below, all labelled on
met2 at the left end of their tracks.

| Port | Connects to |
|---|---|
| COL | cascode and precharge drains |
| VBN | XSn, sampled onto the source's own gate |
| VCAS | XSp, sampled onto XCp (0.1 pF) for the cascode gate |
| PRE | precharge gate |
| SNK | SNK driver input |
| VDD | SNK driver, XSp body |
| VSS | source, precharge, hold cap bottom plate, substrate |

One row holds XSn, the source XMsrc (four 4 um fingers), the cascode XMcas (four thick-oxide
fingers), the precharge XMpre, the SNK driver and XSp. XCp lies under the cascode, bottom plate on
VSS. The hold tracks are the lowest in the channel, next to VSS.

## 3. Extracted cells for the levels above

A netlist from Magic takes no parameter, so every `mult=` passed by column.spice, bank8.spice and
the kickback benches would stop ngspice. layout/extracted.py adds `mult=1` to the .subckt line and
`.param n_unit = {mult}`, then `mult={n_unit} m={n_unit}` on every kit device and `m={n_unit}` on
every capacitor and resistor. Capacitors are scaled by m because signoff refuses a capacitor value
written as an expression. Any other line, a missing .subckt or .ends, a count already present, a
failed extraction or a missing `signoff` fails the step (tests/test_extracted.py).

With the extracted cells under their `extracted` keys, the kickback bench gives
lumped_current_ratio = 62.00 for the instance of column with mult=62 (kickback, tt, layout at
600a2ba, analog/ at 45d6ef4), inside the row kickback_lumped (61 to 63).

## 4. Failures met and their fixes

The DRC and LVS failures came from `signoff run signoff/column.toml --only drc,lvs` on the cut
named, the figure failures from `signoff sim` at tt on a configuration with the layout and
extracted keys. All of them pass now.

| Cell | Check | Seen | Cause | Fix |
|---|---|---|---|---|
| col_cds | LVS | XCs area 97.022 in the schematic, 92.544 in the layout | one 9.85 um device against four units | schematic split into the four 4.81 um units |
| col_sbias | nsdm.1, psdm.1 | implant spacing under 0.38 um | one implant box per device, 0.35 um apart | implants extended 0.3 um past each diffusion, so neighbours merge |
| col_sbias | ct.2, mcon.2 | mcon spacing 0.17 um | contacts on the licon pitch of 0.34 um | contact pitch 0.36 um |
| col_sbias | via.5a | met1 enclosure of via1 0.055 um | via1 on a 0.26 um stub | 0.32 um met1 pad at every via1 |
| col_sbias | LVS | hold cap plates on nets of their own | track shorter than the riser's x | tracks reach every riser |
| col_cmp | via2.1a_b | via2 0.4 um long | shield tie's via2 on a riser's via2 | shield tied by via3 on the riser's own stack |
| col_cmp | npc.2 | npc spacing 0.25 um | one npc box per gate contact | one npc strip per diffusion |
| col_cmp | LVS | two extra lvt devices | dummies with drain and source on `out` and gate on a rail are not dropped | each dummy a lone gate with every terminal on its rail |
| col_sink | LVS | ports SNK and VDD not labelled (commit 9a6b084 against the netlist of a5ccf8b) | three-device layout of the old netlist | cell redrawn with the held gates (commit c28ba3c) |
| col_sink | placement | 0.1 pF VCAS hold cap under XSn and the source (commit 45d6ef4) | cap row started at the cell's left edge | cap centred under the cascode (commit 600a2ba) |
| col_cmp | LVS | `gate` shorted to VSS (first cut of c039836) | XCc's met4 riser crossed the met4 shield over X | shield tied by its own via stack, no riser under X |
| col_cmp | via2.4 | met2 enclosure of the shield tie's via2 | via2 on the bare 0.26 um VSS track | 0.5 by 0.4 um met2 pad |
| col_cmp | fault | planted pair fault stopped the build, not LVS | swapping the first two gates moved X over a riser | fault swaps the last two gates |
| col_cmp | droop | hold_droop 0.754 mV, VBTH 0.567 mV (layout at 65f1462) | VREFH and VBTH ran from the cell edge under the gate stubs of XSc and XSo (az_gate, az_late, 0.14 fF each) | short held tracks above VDD, 0.044 mV |

## 5. Capacitance on X and out

The table gives the wiring capacitance that Magic extracts on each net (sum of all coupling and
ground terms), before the rework (layout at 9a6b084) and after it (layout at 9ad4f23).

| Cell | Net | Before (fF) | After (fF) | Largest terms after |
|---|---|---|---|---|
| col_cds | X | 15.95 | 9.36 | dummy net and substrate 3.28, COL 3.13, RAMP 2.95 |
| col_cmp | X | 4.95 | 4.42 | VSS 1.65, out 0.72, VDD 0.52 |
| col_cmp | out | 33.82 | 18.77 | VSS 7.42, tail 2.00, az_late 1.64, band_hold 1.50 |
| col_cmp | gate | 18.62 | 9.10 | VSS 2.47, out 1.35, CMPO 1.27 |
| col_cmp | cs | 23.53 | 6.61 | VSS 2.39, VDD 1.43 |

Most of the drop on X in col_cds (9.88 to 3.28 fF towards the dummy net) comes from the window in
the met5 shield. The X to COL and X to RAMP terms are the fringes of the MIM units and come in
equal parts, so they leave cx_over_cs almost unchanged.

## 6. Extracted column against the schematic

Every figure below is from `signoff sim` at tt unless a corner is named. The schematic runs use
analog/ and benches/ at commit fb57941, and the extracted runs use the same files with col_sink,
col_cds, col_cmp and col_sbias replaced by their extracted netlists from the layout at 9ad4f23.
These runs hold col_sink with both 0.5 pF hold caps, as before commit 45d6ef4. With the sink of
45d6ef4 drawn at 600a2ba, the sink bench gives the same sink_ua (15.214 uA) and pre_far_mv of
83.59 mV on the schematic and 84.63 mV extracted.

| Bench | Figure | Schematic | Extracted | Row |
|---|---|---|---|---|
| sink | sink_ua | 15.214 | 15.214 | sink_current met |
| sink | pre_far_mv | 83.59 | 84.62 | |
| droop | vrefh_droop_mv | 0.002 | 0.044 | hold_droop met (at most 0.05) |
| droop | vbch_droop_mv | 0.054 | 0.031 | |
| droop | vrefh_injection_mv | -0.227 | 0.245 | |
| cmp_tran | cx_over_cs | 2.148 | 2.187 | cx_ratio met |
| cmp_tran | cx_over_cs, fast_hot | 2.175 | 2.222 | cx_ratio met |
| cmp_tran | CMPO crossing after the ideal crossing (ns) | 53.7 | 89.5 | |
| cmp_tran | supply_ua | 7.30 | 6.85 | |
| cmp_stb | phase_margin_deg | 84.99 | not measured | cmp_phase_margin not measured |
| fpn | offset_a_mv (one column, no mismatch) | 8.63 | 14.20 | |
| delay | delay_dark_counts | 10.09 | 18.40 | |
| delay | dark_code | 4.49 | 17.01 | az_flips met (0) |
| frame | frame_line_lsb | 0.128 | 0.118 | frame_line met |
| frame | frame_dark_code | 4.40 | 16.93 | |
| kickback | victim_shift_lsb | 0.0099 | 0.016 | victim_shift met |
| kickback | lumped_current_ratio | 62.00 | 62.00 | kickback_lumped met |

cmp_tran's cmp_delay_ns is left out because its offset term now holds the 16 mV pedestal at count
505, so the table gives the raw crossing delay instead. cmp_tran and droop still add their own
2 fF on X, so the extracted cx_over_cs counts that estimate on top of the drawn wiring.

The extracted column is not signed off, so reaslope.toml carries no layout or extracted key yet
and column.spice keeps its wire estimates. The row bench was not run. The following results keep
the keys out, and the last explains the supply figure:

- cmp_stb probes `@m.xcmp.xm1` and `@m.xcmp.xm3` by name. The extracted netlist has Magic's device
  names and the pair as two fingers, so the deck stops and the phase margin is not measured.
- The decision delay grows by 36 ns in cmp_tran and by 8.3 counts in the delay bench, which moves
  the delay bench's dark code from 4.5 to 17.0, outside the dark_code row (1 to 7). Removing each
  net's wiring from the extracted col_cmp in turn shortens cmp_tran's crossing delay by 12.3 ns
  (`out`), 9.9 ns (`gate`), 7.1 ns (`cs`) and 2.1 ns (CMPO). Removing all of col_cmp's wiring
  leaves 59.8 ns, the rest being the drawn devices and the other cells.
- The supply current is 0.45 uA lower because M0 is drawn as two 2.2 um fingers, whose model bin
  differs from the single 4.4 um device of the schematic. With the two fingers replaced by one
  4.4 um device in the extracted netlist, cmp_tran gives 7.31 uA and a crossing delay 4 ns shorter.

The kickback deck runs 16.8 us of simulated time (three runs of 5.6 us). Each pair below was run
at the same time on the same load, so the two columns of a line compare, while the lines differ
with the machine's load.

| Extracted layout | Schematic (s) | Extracted (s) | Schematic (min/us) | Extracted (min/us) |
|---|---|---|---|---|
| 65f1462 | 399 | 582 | 0.40 | 0.58 |
| 600a2ba (analog/ and benches/ at 45d6ef4) | 388 | 543 | 0.38 | 0.54 |
