# Column core layout

The four leaf cells of the column core are drawn by layout/column.py (gdstk) and checked by
signoff/column.toml. Every transistor cell uses the same scheme: each device is one diffusion strip
with its gates across it, every gate has its own poly contact above the strip, and every terminal
rises on met1 to a met2 track of its net in a channel over the row. In col_cmp the nets that set
the decision delay run instead on short straps between the strip and its substrate tap (section
2.2). Cells with more than one row join the rows' channels with met3 links at the left edge. MIM
caps lie under the device row and reach the channel on a met3 riser (bottom plate) and a met4 riser
(top plate). doc/column_layout.png shows the cells stacked in the 55 um pitch (layout/plot.py).

`make layout` draws the GDS and then runs layout/extracted.py, which extracts each cell with
`signoff extract signoff/column.toml CELL` and writes build/extracted_mult/CELL.spice for the
levels above (section 3). `make test` runs `signoff run signoff/column.toml` (DRC, LVS, the
cds_ratio row and the planted pair fault) ahead of the main configuration.

## 1. Cells

The table gives each cell as drawn at commit ec27523, with `signoff run signoff/column.toml`.

| Cell | Width (um) | Height (um) | Area (um2) | DRC | LVS |
|---|---|---|---|---|---|
| col_cds | 44.06 | 31.82 | 1402 | clean | match |
| col_sbias | 52.04 | 27.65 | 1439 | clean | match |
| col_cmp | 42.95 | 76.22 | 3274 | clean | match |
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

col_cmp has three rows and five caps. From the top down they are the switch drivers, the analog
row, XCh, XCramp and XCc, the output row, and XCaz at the bottom.

The analog row holds M0, drawn as one 4.4 um device as in the schematic, and then every device on
`out` side by side: XSc, XSo, the input pair, XSa1, XSa2 and the mirror. The pair is drawn BAAB on
one diffusion (each of XM1 and XM2 as two 3 um fingers) with a lone dummy gate at each end, so both
XM1 fingers share the middle drain and `out` has a single region there. The mirror is drawn
likewise, with its `out` drain first. XSo has `out` on its two inner regions. `out` and `hold`
never enter the channel. They share one met2 strap level between the diffusion and the substrate
tap, `out` from XSc to the mirror (22 um) and `hold` from XSc's drain to XCh.

XCh, XCramp and XCc lie under that strap with their top edges 1 um below the tap, so every riser to
it is under 2 um long. The output row is drawn mirrored below them, so its straps face the caps.
`cs` takes the level next to its diffusion, and `gate` (XSb1, XSb2, M5's gate, XCc's top plate) and
`hold` (MC, MD, XCh's top plate) share the level after an empty one, which takes the coupling from
`gate` to `cs` from 0.98 to 0.77 fF. The gates of M5, MC, MD, XNo2 and XNo3 are contacted on the
strap side. XCh's top plate rises on met4 to `hold` in both rows, so `hold` needs no link. The
bottom plates of XCh and XCramp go to the analog row's substrate tap. XCaz's bottom plate sits on
the VSS link, and its top plate reaches `band_hold` in the analog channel on a met4 line up the
left edge.

X is the lowest track of the analog row, with an empty track and then VSS above it, under a met4
shield tied by its own via stack past the end of X. Every cap riser ends below the analog row's
diffusion, and the script stops if any met3 or met4 shape reaches the shield. VREFH, VBTH and VBCH
are short tracks that end at their devices, clear of the stubs of the switch gates. VREFH and VBTH
lie above VDD beside `band_hold`, away from `tail` and `mir`, which step when the comparator fires.
A met2 guard on VDD lies on the track above VREFH, because az_gate and azb_gate pass over the pair
on their way to XSa1 and XSa2. In the output row VSS and VBCH are the lowest tracks, so the stub
to VBCH crosses no net that steps, and CMPO lies between VDD and an empty track.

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
extracted keys. All of them pass now except the last, which is still open.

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
| col_cmp | placement | XCramp's VSS riser over the n-well tap (first cut of ef07073) | with M0 as one device the row moved left, and XCramp beside XCc fell under XSa2 | XCramp between XCh and XCc, and the script picks the riser's side over a substrate tap |
| col_cmp | delay | `cs` 5.72 fF, delay_dark_counts 16.86 against 16.66 with `cs` on a strap (first cut of ef07073) | `cs` on a channel track, reached by 3 um stubs | `cs` on a strap next to the diffusion, `gate` and `hold` two levels beyond it |
| col_cmp | droop | hold_droop 0.360 mV (layout at ef07073) | az_gate and azb_gate crossed over VREFH with no track between (0.11 fF), and AZ opens inside the droop window | VDD guard over VREFH, 0.011 mV (ec27523) |
| col_cmp | droop | vbch_droop_mv 0.228 (layout at ef07073) | M6's gate stub crossed CMPO (0.09 fF) on its way to VBCH | VSS and VBCH the lowest output tracks, 0.009 mV (ec27523) |
| col_cmp | delay | delay_dark_counts 14.77 against 10.08, dark_code 14.44 (layout at ec27523) | wiring on the switch-gate nets, the held biases, `out` and `cs` (section 6.1) | open |

## 5. Capacitance on X and out

The table gives the wiring capacitance that Magic extracts on each net (sum of all coupling and
ground terms) with `make layout`, for the first layout (9a6b084), the clustered one (9ad4f23) and
the one with straps (ec27523).

| Cell | Net | 9a6b084 (fF) | 9ad4f23 (fF) | ec27523 (fF) | Largest terms at ec27523 |
|---|---|---|---|---|---|
| col_cds | X | 15.95 | 9.36 | 9.36 | dummy net and substrate 3.28, COL 3.13, RAMP 2.95 |
| col_cmp | X | 4.95 | 4.42 | 4.68 | VSS 1.57, tail 0.74, VDD 0.71, az_gate 0.58 |
| col_cmp | out | 33.82 | 18.77 | 9.65 | VSS 4.99, gate 1.10, band_hold 1.08, VDD 1.01 |
| col_cmp | gate | 18.62 | 9.10 | 4.12 | VDD 1.16, out 1.10, VSS 1.04, cs 0.77 |
| col_cmp | cs | 23.53 | 6.61 | 4.14 | VSS 1.23, VDD 1.20, gate 0.77, hold 0.69 |
| col_cmp | CMPO | not taken | 6.75 | 5.41 | VDD 2.38, VSS 1.26, az_gate 1.09 |

Most of the drop on X in col_cds (9.88 to 3.28 fF towards the dummy net) comes from the window in
the met5 shield. The X to COL and X to RAMP terms are the fringes of the MIM units and come in
equal parts, so they leave cx_over_cs almost unchanged.

The straps meet the aim for `gate` (under 4 fF) only nearly and miss it for `cs` (under 3 fF) and
`out` (under 6 fF). Magic on the lone shapes gives 1.21 fF from XCc's bottom plate to the
substrate and 1.78 fF for a 22 um met2 strap, so those two hold about 3 fF of `out`. The rest lies
in the contact columns and stubs of the seven devices on `out` and in the couplings to `gate` (the
fringe of XCc itself) and `band_hold` (XSo's own regions). X gains 0.26 fF because M0 as one
4.4 um device makes the analog row 1.4 um taller, and every stub to the channel longer with it.

## 6. Extracted column against the schematic

Every figure below is from `signoff sim CONFIG BENCH --corner tt`. The schematic runs use
signoff/reaslope.toml. The extracted runs use a configuration that includes it and gives col_sink,
col_cds, col_cmp and col_sbias `layout` and `extracted` keys on the GDS and netlists that
`make layout` writes (build/gds, build/extracted_mult).

### 6.1 Layout at ec27523

The schematic runs use analog/ and benches/ at commit ef07073, which ec27523 leaves unchanged. The
column for 9ad4f23 repeats section 6.2, whose runs used analog/ and benches/ at fb57941.

| Bench | Figure | Schematic | Extracted, 9ad4f23 | Extracted, ec27523 | Row |
|---|---|---|---|---|---|
| delay | delay_dark_counts | 10.08 | 18.40 | 14.77 | |
| delay | dark_code | 4.47 | 17.01 | 14.44 | outside the dark_code window (1 to 7) |
| cmp_tran | CMPO crossing after the ideal crossing (ns) | 53.6 | 89.5 | 67.6 | |
| cmp_tran | supply_ua | 7.30 | 6.85 | 7.32 | |
| cmp_tran | cx_over_cs | 2.148 | 2.187 | 2.188 | cx_ratio met |
| droop | vrefh_droop_mv | 0.002 | 0.044 | 0.011 | hold_droop met (at most 0.05) |
| droop | vbth_droop_mv | 0.005 | not listed | 0.040 | |
| droop | vbch_droop_mv | 0.054 | 0.031 | 0.009 | |
| droop | vrefh_injection_mv | -0.227 | 0.245 | 0.246 | |

The supply current now matches the schematic because M0 is drawn as one device. The extracted
delay bench is still 4.7 counts over the schematic against an aim of 3, and its dark code lies
outside the window, so the drawn column still fails the dark_code row.

Runs on a first cut of ef07073 (`cs` on a channel track, M0 as two fingers, 16.86 counts and dark
code 15.92) show where the rest lies. Each group of nets below had its wiring in col_cmp's
extracted netlist moved onto one capacitor between VDD and VSS, so the netlist keeps Magic's total
(signoff refuses an extracted cell with less than half of it). The table gives the change in each
figure of the delay bench.

| Wiring removed from col_cmp | delay_dark_counts | dark_code |
|---|---|---|
| all nets | -4.83 | -9.14 |
| az_gate and azb_gate | -1.63 | -1.79 |
| out | -1.53 | -0.96 |
| cs | -1.21 | -1.17 |
| VREFH, VBTH and VBCH | -1.01 | -0.80 |
| X | -0.33 | -0.20 |
| gate | -0.31 | -0.28 |
| CMPO | -0.27 | -0.27 |
| tail and mir | -0.17 | -0.15 |
| band_hold | -0.14 | +0.19 |
| az_late | -0.11 | -1.04 |
| hold | -0.05 | -0.05 |

With col_cmp taken from its schematic and the other three cells extracted, the bench gives 10.88
counts and dark code 5.50, so the remaining gap belongs to col_cmp. Drawing M0 as one device took
0.78 counts off on the same cut. The switch-gate nets carry the largest share (az_gate 29 fF and
azb_gate 20 fF, mostly in the met3 links from the drivers at the top to the output row), and
their couplings move the dark code more than the delay. The held biases come next, mostly VREFH's
couplings to `mir` and `tail` (1.18 and 1.03 fF) along the pair's gate stubs. Taking VREFH onto a
strap under the pair cut these to 0.19 fF each but added 0.51 fF to `out`, and gave 15.03 counts
against 14.77, so it was left out.

### 6.2 Layout at 9ad4f23

The schematic runs use analog/ and benches/ at commit fb57941, and the extracted runs use the same
files with the layout at 9ad4f23. These runs hold col_sink with both 0.5 pF hold caps, as before
commit 45d6ef4. With the sink of 45d6ef4 drawn at 600a2ba, the sink bench gives the same sink_ua
(15.214 uA) and pre_far_mv of 83.59 mV on the schematic and 84.63 mV extracted.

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
