# Column core layout

The four leaf cells of the column core are drawn by layout/column.py (gdstk) and checked by
signoff/column.toml. Every transistor cell uses the same scheme: each device is one diffusion strip
with its gates across it, every gate has its own poly contact above the strip, and every terminal
rises on met1 to a met2 track of its net in a channel over the row. Cells with more than one row
join the rows' channels with met3 links at the left edge. MIM caps lie under the device row and
reach the channel on a met3 riser (bottom plate) and a met4 riser (top plate). doc/column_layout.png
shows the cells stacked in the 55 um pitch (layout/plot.py).

## 1. Cells

The table gives each cell as drawn at commit bf66502, with `signoff run signoff/column.toml`.

| Cell | Width (um) | Height (um) | Area (um2) | DRC | LVS |
|---|---|---|---|---|---|
| col_cds | 44.06 | 31.82 | 1402 | clean | match |
| col_sbias | 52.04 | 27.65 | 1439 | clean | match |
| col_cmp | 53.13 | 66.93 | 3556 | clean | match |
| col_sink | 28.25 | 9.17 | 259 | clean | match |

col_sink is drawn from the three-device netlist of commit fa56a8f (COL VBN VCAS PRE VSS).

## 2. Structures

Cs and Cr are four 4.81 um MIM units each (50 fF, 199.7 fF a side in the model), in two rows of
the pattern S R R S over R S S R, so both centroids fall on the array's centre. A ring of sixteen
dummy units surrounds them, each with its top plate tied to its own bottom plate. The dummies and a
met5 plate over the whole array form one net, tied to the substrate by a tap. COL and RAMP run on
met2 in the channels between rows and leave on opposite sides, so X meets RAMP only through Cr.

The input pair is drawn ABBA on one diffusion (each of XM1 and XM2 as two 3 um fingers, LVS merges
them back to W = 6) with a lone dummy gate at each end, and the mirror likewise. The X track is the
lowest in the analog row's channel, next to VSS, under a met4 shield tied to a VSS cap riser. Both
halves of the auto-zero switch sit beside the pair, so X needs no link to another row. The hold cap
XCh lies under MC and MD at the right end of the analog row. The hold caps of col_sbias lie under its
switches, bottom plates on VSS.

## 3. Failures met and their fixes

The DRC and LVS failures below came from `signoff run signoff/column.toml --only drc,lvs` on the
first cut of each cell. All of them pass now.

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

## 4. Extracted column

The extracted cells were simulated in cmp_tran and droop with col_cds, col_sbias and col_cmp under
their layout keys, at commit bf66502, against the schematic of the same commit. The first cut put
19 fF on X in col_cmp (the PMOS auto-zero switch sat in another row, and the X track crossed the
whole channel), and a dummy gate on `out`; the hold track VBCH lay beside `cs`, which moved it by
0.35 mV in droop. The layout above fixes those three. The following table gives the final figures.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| cmp_tran.cx_over_cs | tt | 2.148 | 2.223 |
| cmp_tran.cx_over_cs | fast_hot | 2.175 | 2.263 |
| cmp_tran.cmp_delay_ns | tt | 59.7 | 138.5 |
| cmp_tran.offset_mv | tt | -0.97 | -1.24 |
| cmp_tran.supply_ua | tt | 7.30 | 6.85 |
| droop.vrefh_droop_mv | tt | 0.002 | 0.0009 |
| droop.vbch_droop_mv | tt | 0.054 | 0.0057 |
| droop.vrefh_injection_mv | tt | -0.23 | 0.24 |

The extracted X carries 16 fF in col_cds (3.1 fF to COL, 2.9 fF to RAMP, 9.9 fF to the shield and
substrate) and 4.9 fF in col_cmp, so cx_ratio (at most 2.25) is missed at fast_hot by 0.013. The
comparator output `out` carries 34 fF of wiring beside the 25 fF of XCramp, which more than doubles
the decision delay. Both are open.
