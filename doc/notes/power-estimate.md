# power: column, ramp and bias power over one row

## 1. Method

The power bench (`tools/power.py`, run once per corner) adds two parts. The transistor part
is one ngspice deck composed from the corner header, the cells, `analog/column.spice` and
`benches/lib/power_row.spice`. It holds bias_gen (board IREF source, trim code 16 from
sky130_fd_sc_hd__conb_1 ties), ramp_gen and one column at the far end of the ramp and bias
wires. The other 255 columns load the ramp (Cr in series with the rest of X), the bias nets
(sink gates and 255 col_sbias cells) and the control lines. The column's input is a tester
source at 512 mV through the panel line, and the controls come from the RTL under d_cosim
through `benches/lib/row_control.spice`, as in the row bench.

bias_gen, ramp_gen and the column each draw from a supply source of their own, through the
board feed and 1 nF of decoupling. The mean current of each source over exactly one row
(1728 counts of 6.25 ns) is multiplied by the corner's supply. The window runs from count 40
of the third row to count 40 of the fourth, where the precharge is on and the ramp is in
reset, so the loads hold the same charge at both ends (power-first-row.md). The deck also
checks that each source sat at the corner's supply and that the column converted in that
row.

The following contributions are outside the analog figures by construction:

- the column sink, whose current comes from the column line and the tester source;
- the IREF current, which the board source delivers;
- the control-line drivers, the comparator input buffers and the tie cells, which sit on DVDD;
- the 255 idle col_sbias cells, on a fourth source that is not measured.

The logic part synthesises `rtl/` (top reaslope_logic, N_COLS = 256, SKY130_CELLS, so that the
readout clock gate is sky130_fd_sc_hd__dlclkp_1) with Yosys onto sky130_fd_sc_hd at
tt_025C_1v80, then repairs fanout with OpenROAD (`benches/logic/power_repair.tcl`, at most 16
loads a net, unplaced). `benches/logic/power_tb.sv` runs the netlist in Icarus on the kit's
functional cell models (unit delay) for two rows at 160 MHz, with the 256 comparators
firing at codes spread from 4 to 1019 off the clock grid. It dumps exactly one row (the
second), checks that the readout returns every column's code, and the script checks that no
net moves at either end of the dump. OpenSTA (`benches/logic/power_sta.tcl`) reads that
activity and reports the power. Each Gray bit gets four sky130_fd_sc_hd__buf_16 segment
drivers, each carrying 64 latches and a quarter of the 3.3 pF bus wire (set_load). The
logic share is the total over 256.

## 2. Liberty corners

The kit has no Liberty at the corners' own supply and temperature. The nearest are used, as
the following table lists. The netlist is the same at every corner.

| Corner    | Corner conditions   | Liberty        |
|-----------|---------------------|----------------|
| tt        | tt, 1.80 V, 27 C    | tt_025C_1v80   |
| slow_cold | ss, 1.62 V, -20 C   | ss_n40C_1v60   |
| fast_hot  | ff, 1.98 V, 85 C    | ff_100C_1v95   |

## 3. Results

The following figures come from the power bench, transistor part on the schematic and logic
part on the synthesised netlist, in uW.

| Figure           | tt     | slow_cold | fast_hot | Limit (tt) |
|------------------|--------|-----------|----------|------------|
| column_uw        | 21.24  | 17.52     | 28.12    | 30         |
| analog_column_uw | 13.03  | 11.40     | 15.03    |            |
| logic_share_uw   | 8.21   | 6.12      | 13.09    |            |
| logic_total_uw   | 2102.1 | 1566.1    | 3351.0   |            |
| ramp_bias_uw     | 344.08 | 291.11    | 398.32   | 400        |
| ramp_uw          | 220.91 | 183.18    | 258.80   |            |
| bias_uw          | 123.17 | 107.94    | 139.52   |            |

Both rows are met at tt. The rows are set at typical only, and fast_hot, printed for
information, comes within 1.7 uW of the ramp and bias limit. At tt the column draws 7.24 uA,
ramp_gen 122.7 uA and bias_gen 68.4 uA. The column converted its 512 mV input at code 508.

## 4. Logic against its budget

The following split of logic_total_uw at tt comes from OpenSTA on the same activity, grouped
by cell.

| Part                                        | Total (uW) | Per column (uW) | Budget (uW) |
|---------------------------------------------|------------|-----------------|-------------|
| col_latch latches                           | 420        | 1.64            |             |
| Gray bus drivers and wire                   | 622        | 2.43            |             |
| latches and bus                             | 1042       | 4.07            | 4           |
| flops (sequencer, counter, readout, flags)  | 411        | 1.60            |             |
| fanout buffers, clock gate and gates        | 649        | 2.54            |             |
| sequencer, counter and readout              | 1060       | 4.14            | 2           |

Latches and bus match their share. The rest takes twice its share. The 54 flops on the
160 MHz clock (sequencer, counter and readout scan) cost about 7.6 uW each, and the readout's
input gates and column multiplexer toggle with the transparent latches and with the scan.
The clock gate holds the 2816 readout flops to one load a row. Clocked every count at about
46 fJ a cycle they would add about 81 uW a column. The column total keeps 8.8 uW of margin at
tt.

## 5. Limits of the estimate

- The third row sits within about 1.5% of the column's settled current. One run of the deck
  extended to four rows (tt, schematic) gave 6.83, 7.24 and 7.32 uA for the column in rows
  2, 3 and 4, so column_uw reads about 0.2 uW low.
- The logic activity is functional (zero-delay gates, 1 ns flops), so glitch power is not
  counted, and the nets carry no parasitics beyond the Gray bus wire.
- The fast_hot logic figure uses a Liberty at 1.95 V and 100 C. It is 1.6 times the tt figure,
  of which leakage is 0.21 mW.
