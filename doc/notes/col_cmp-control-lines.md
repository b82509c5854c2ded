# col_cmp and col_sbias: control-line drivers

## 1. Design

Each control line enters its block through two inverters, and the switch gates are driven from the
second one. The inner nodes are named apart from every port (az_gate, azb_gate, azb_inner,
az_inner in col_cmp; smp_gate, smpb_gate, smpb_inner, smp_inner in col_sbias), because ngspice
folds names to lower case. The port is then only an inverter input, so a line loaded by 256
columns is a capacitive load on its logic driver.

## 2. Failure met

With the first node names the inner nodes az, azb, smp and smpb were the ports AZ, AZB, SMP and
SMPB. Each driver's output was wired back to its own input, so every driver was a latch on its
control line. `benches/cmp_tran.sp` has a case for this: a second column whose AZ and SMP are each
driven through 50 kohm from a sky130_fd_sc_hd__buf_2, with an edge at 0.5 us (falling) and at
1.5 us (rising). A line counts in `lines_latched` when it is not within 10% of the rail 200 ns
after either edge. The following table compares the two netlists (cmp_tran, tt, schematic).

| netlist | AZ 200 ns after rise (V) | SMP 200 ns after rise (V) | lines_latched |
|---|---|---|---|
| inner nodes named as the ports | 0.077 | 0.077 | 2 |
| inner nodes with names of their own | 1.800 | 1.800 | 0 |

With the old names both lines sat at 77 mV from the start of the run, against 1.8 V behind 50 kohm.
The run with the old names was made once, by hand, on a copy of the cells. Every bench of the block
now drives AZ, AZB, SMP and SMPB from sky130_fd_sc_hd__buf_2 cells, never from a source on the port.

## 3. Result

`cmp_tran.lines_latched` reads 0 at tt, slow_cold and fast_hot (schematic), and also at fast_hot
with a 1.62 V supply and at slow_cold with 1.98 V.
