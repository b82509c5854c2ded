# reaslope

reaslope is a hard macro for the readout IC of a large-area CMOS X-ray flat panel. It holds 256
columns of 10-bit single-slope ADCs on SKY130 (1.8 V) with one production-trimmed ramp. Each column
takes the delta-reset sample of a 3T pixel that arrives through a bump from the sensor chip and
converts it within one 10.8 us row (3072 rows at 30 fps) for under 30 uW. The comparator biases are
sampled onto each column's own capacitors and isolated during conversion, so the columns that fire
together cannot move other columns' codes through a shared bias net. The column sink holds its own
gates in the same way, early in the row, and returns the line current on a ground of its own, so
the levels of the other lines do not reach a column either.

## 1. Block diagram

The signal chain of one column and the shared blocks are shown below.

```
 sensor chip                          column c of 256, 55 um pitch                    shared, once
 3T pixel -- 169 mm line -- bump -- COL --+-- col_sink   15 uA cascoded sink, gates held (SNK), PRE, SVSS
                                          +-- Cs 200 fF --+
                                 RAMP ------- Cr 200 fF --+-- X -- col_cmp -- CMPO -- col_latch[9:0]
                                                              |   auto-zeroed OTA, CS stage
                                       col_sbias -- held VB_TAIL, VB_CS, VREF (sampled, isolated)

 bias_gen   IREF (10 uA, board, shunt to AVSS) -> VBN, VCAS, VB_TAIL, VB_CS, VREF, VRS, VRS_AZ, VB_OP, IRAMP (TRIM[4:0])
 ramp_gen   IRAMP -> Miller integrator on 20 pF MIM, two-stage amplifier -> RAMP (256 columns)
 logic      seq (row phases), gray_cnt (10 bit, 160 MHz), col_latch x256, readout (clock-gated)
```

The analog blocks are hand-written ngspice subcircuits under analog/, one block a file. The
column's four cells (col_sink, col_cds, col_cmp, col_sbias) are drawn by layout/column.py (gdstk),
and each passes DRC and LVS. The column cell places them in the 55 um pitch for the picture only,
without the wiring between them, which column.spice estimates. The levels column.spice and
bank8.spice join the blocks with the bank's rails and lumped loads. The conversion control is
synthesisable SystemVerilog under rtl/.

The row phases that seq decodes are given in the following table, in counts of 6.25 ns.

| Counts | Phase |
|---|---|
| 0-47 | PRE pulls every line down; RRST holds RAMP at VRS_AZ |
| 48-199 | SEL on; SNK samples the sink gates; SMP and AZ on |
| 200 | SNK off: each sink holds its gates |
| 488 | SMP off: comparator biases held |
| 504 | AZ off: signal level stored on Cs |
| 505 | PED steps RAMP up to VRS (pedestal) |
| 512-591 | pixel reset (RST) |
| 680 | RRST off: the ramp falls, 24 counts before code 0 |
| 704-1727 | gray_cnt counts 0 to 1023; each latch closes on its CMPO edge |
| 1727 | XFER loads the readout register |

The macro has two analog grounds. AVSS returns the comparators', ramp's and bias block's currents,
and SVSS returns the 256 line currents (about 3.8 mA, which change with the image).

IREF takes 10 uA from a source whose 1 Mohm shunt returns to AVSS, about 9.1 uA into the pin
(9.13 to 9.16 uA over the three corners, benches/bias.sp on the schematic at commit 3faa0cd,
doc/notes/bias_gen-reference.md). The trim range covers this current only: a shunt returned to
the supply raises the pin current beyond what the trim can take out at the fast corner.

## 2. Results

The following table gives the figure of every row from the sign-off run
`signoff run signoff/reaslope.toml` of commit 26f21fc, made by .ci/run on a clean clone in
24.5 minutes (186 CPU-minutes) on 8 cores. Every figure is from the schematic. The column's four
cells are drawn, and each passes DRC and LVS (signoff/column.toml ended SIGNOFF PASS in the same
run), but the wiring between them is not drawn (section 1). "Worst" is the worst of the three
corners (tt; slow_cold: ss, 1.62 V, -20 C; fast_hot: ff, 1.98 V, 85 C) and "Where" is the corner
that gave it, unless the row is judged at tt alone.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| row_tt | at most 20 | 13.74 | LSB | tt | met |
| row_function | at least 8 | 8 | columns | every corner | met |
| startup | at least 8 | 8 | columns | every corner; trim code 16, first row after power-up, the other 248 columns as passive loads | met |
| gain_error_trimmed | at most 2 | 0.340 | % FS | slow_cold | met |
| victim_shift | at most 1 | 0.0317 | LSB | fast_hot | met |
| victim_shift_stretch | at most 0.25 | 0.0317 | LSB | fast_hot | met (stretch) |
| fpn_offset | at most 1.5 | 0.137 | mV | tt, sigma of 30 samples | met |
| noise | at most 400 | 379.2 | uV rms | fast_hot | met (estimate) |
| power_column | at most 30 | 21.58 | uW | tt | met |
| power_ramp_bias | at most 400 | 382.0 | uW | tt | met |
| ramp_phase_margin | at least 55 | 67.7 | deg | fast_hot | met |
| cmp_phase_margin | at least 60 | 85.0 | deg | tt | met |
| inl, inl_stretch, model_agreement | at most 2, 1, 2 |  | LSB |  | not built yet |
| logic_bench, logic_reset | at most 0 |  |  |  | not built yet |
| flow rows (routing, slack, period, derate) |  |  |  |  | not built yet |
| dark_code | at least 1, at most 7 | 2 (3 at tt and fast_hot) | code | slow_cold; trim code 16, first row after reset, the other 248 columns as passive loads | met |
| sink_current | at least 13.5 | 15.17 | uA | slow_cold | met |
| bias_ratio | at most 5 | 1.97 | % | tt | met |
| pgate_headroom | at least 0.7 | 0.823 | V | slow_cold | met |
| iref_phase_margin | at least 55 | 81.2 | deg | fast_hot | met |
| servo_phase_margin | at least 55 | 70.4 | deg | slow_cold | met |
| iref_pin_drift | at most 10 | 1.74 | mV | slow_cold | met |
| trim_monotonic | at least 1 | 1 |  | every corner | met |
| trim_step_min, trim_step_max | 1 to 1.3 | 1.279, 1.282 | % | slow_cold | met |
| hold_droop | at most 0.05 | 0.0037 | mV | fast_hot | met |
| cx_ratio | at most 2.25 | 2.175 |  | fast_hot | met |
| control_lines | at most 0 | 0 | lines | every corner | met |
| kickback_lumped | 61 to 63 | 62 |  | every corner | met |
| vbn_row_drift | -2 to 2 | 0.287 | mV | fast_hot | met |
| frame_line | at most 1 | 0.0546 | LSB | fast_hot; with a 2 kohm source on each line | met |
| frame_line_stretch | at most 0.25 | 0.0546 | LSB | fast_hot; with a 2 kohm source on each line | met (stretch); not met with the bench pixel (seen failing) |
| az_flips | at most 0 | 0 | columns | every corner | met |
| ramp_line | at most 1 | 0.422 | mV | fast_hot | met |

The rows from dark_code down are the project's own, and the rows above are the specification's.
The noise figure is an estimate from .noise plus computed kT/C, as ngspice has no periodic noise
analysis. signoff/column.toml ended SIGNOFF PASS and signoff/reaslope.toml SIGNOFF OPEN in the
same run: every row that is built is met, and the rows still open are those of the model, the
logic bench and the flow, which are not built yet.

Open items, with their measured figures, are listed in signoff/pending, which CI prints. The
tester's trim conversions run on a two-column form of the bank from the operating point (about
3 minutes each), and the power deck starts from the operating point and averages its second row.
The longest single runs are the two decks of the row bench.

## 3. Input range

The input is the pixel's reset level minus its signal level at the COL pin. One code is 1 mV at
the trimmed slope. The ramp starts 24 counts before code 0, and the pedestal (VRS less VRS_AZ)
sets the code at which a dark column lands.

The benches drive the pixel's RST and SEL to 5 V through 2 kohm (hard reset). COL must stay above
the sink's compliance, so a full-scale input needs a reset level at COL at least 1.024 V above it.
The compliance is 0.35 V, the level at which the sink bench holds its current at every corner
(row sink_current: 15.17 uA or more, the least at slow_cold, in the sign-off run of 26f21fc); the
sink runs go no lower. The reset level at COL must therefore be 1.374 V or more. A reset from
the pixel's own supply leaves too little room, and the top of the range is lost (seen failing).

The dark code and the input window hold at trim code 16, in the first row after reset, with the
other 248 columns as passive loads. In that row the pixels are reset about 3 us before the signal
is sampled. There, in the sign-off run of 26f21fc (schematic), the dark column read code 3 at tt,
2 at slow_cold and 3 at fast_hot. Computed from the slope and the pedestal, not simulated: at
nominal gain, inputs up to 1.019 V convert, inputs from there to 1.024 V clip, and a column
whose comparator never fires reads 1023 with its overflow flag.

Outside those conditions the black level moves. A trimmed part's dark column was seen at code 0
at slow_cold (schematic, at its trim code 24; that run is not recorded in this repository), so
small negative offsets are lost there. Over a full row at 85 C the bench pixel's
own junction leakage adds several mV of dark signal. With every column converting, the black
level is higher and the input window shorter at the top. The first row after power-up converts
with its black level several codes above later rows, because VRS_AZ is still settling when AZ
opens (signoff/pending).

## 4. Commands

| Command | What it does |
|---|---|
| `make` | builds the logic and runs the row bench at typical, printing each column's input and code |
| `make test` | what CI runs: the layout, the tests of the project's scripts, then `signoff run` on each configuration in signoff/ |
| `make layout` | draws the column's four cells, and the column cell that places them for the picture, into build/gds/, and extracts the four cells |
| `make fpn-corners` | the FPN bench's 30 mismatch samples at slow_cold and fast_hot, outside CI |
| `make crossings` | the block benches and the row bench at the crossings of the specification's ranges, outside CI (doc/crossings.rst) |

The project needs the `signoff` command, the project's sign-off tool, installed on this machine. Its
last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim
and the Icarus library, Icarus Verilog 13, Yosys, OpenROAD with OpenSTA, Python 3 and the sky130A
PDK under $PDK_ROOT.

## 5. Documents

- doc/design_review.rst: the findings of the design reviews, their fixes and the runs that cover them.
- doc/notes/: one note for each design failure met, with its cause and fix.
- doc/crossings.rst: the benches at the crossings of the specification's ranges, and FPN at the extreme corners.
- doc/column_layout.png: the column's four drawn cells placed in the 55 um pitch, without the wiring between them, made by layout/plot.py.
