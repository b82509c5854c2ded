# power: logic tables read out of range

## 1. Failing case

With the synthesised netlist taken straight from Yosys and each Gray bit on one
sky130_fd_sc_hd__buf_16, the power bench read logic_total_uw = 6354 at fast_hot (24.8 uW a
column, column_uw = 39.8) against 2293 at tt. The ff_100C_1v95 Liberty put the internal power
of a21oi_1, a222oi_1 and mux4_2 cells at 6 to 9 times their tt value for the same activity.

## 2. Cause

Yosys inserts no buffers. The readout's column select bits reached 391 and 549 loads, and
the latch control and XFER nets hundreds more, each on one flop, so OpenSTA found input slews
of 11 to 17 ns on the gates they feed. The single Gray bus driver, facing 3.3 pF of wire and
256 latch pins, gave 3.8 ns at the latches. The sky130_fd_sc_hd tables end at 1.5 ns of input
slew, so these values were extrapolated, and at the fast corner the extrapolation ran away.

## 3. Fix

`benches/logic/power_repair.tcl` runs OpenROAD's repair_design on the unplaced netlist with
at most 16 loads a net (101 buf_1 added), leaving the Gray bus to `power_sta.tcl`, which now
drives each bit in four segments of 64 latches and 0.825 pF, each from a buf_16 (0.96 ns at the
latches at tt). The activity is simulated on the repaired netlist. The following table gives
logic_total_uw before and after, from the power bench.

| Corner    | Before (uW) | After (uW) |
|-----------|-------------|------------|
| tt        | 2293        | 2102       |
| slow_cold | 1522        | 1566       |
| fast_hot  | 6354        | 3351       |

The layout flow's own repair and wire parasitics will differ from these, so the logic figure
remains an estimate on the unplaced netlist.
