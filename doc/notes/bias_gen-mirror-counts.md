# bias_gen: mirror counts and branch currents

## 1. Failing case

The design review of the first landed circuits (finding C1) found every mirror ratio in bias_gen
squared. A kit device written `mult={N*mult} m={N*mult}` takes N squared units in ngspice,
because the instance's own `mult` shadows the block's `mult` inside the `m` expression. At tt
the VBN branch carried 1.58 uA against 3.75 uA, VB_TAIL 2.82 uA against 5 uA and VB_CS 0.45 uA
against 2 uA.

## 2. Fix

Each device count of bias_gen is now one local parameter (`n_tail`, `n_master` and so on, all
multiples of the block's `mult`) and every kit device uses it for both `mult` and `m`, unit
devices included (`n_unit`). No expression on an instance line refers to `mult`.

## 3. Check

benches/bias.sp drives bias_gen from the board source (10 uA, 1 Mohm, 2 pF) with 5 pF on the
pin, loads every line as the 256-column bank does, and reads each branch current from the
device that carries it. The plan values assume 9 uA in the pin, so one PMOS unit carries
0.25 uA. The following table gives the schematic figures.

| Branch (plan)        | tt    | slow_cold | fast_hot |
|----------------------|-------|-----------|----------|
| VBN (3.75 uA)        | 3.782 | 3.750     | 3.819    |
| VCAS (3.75 uA)       | 3.773 | 3.721     | 3.811    |
| VB_TAIL (5 uA)       | 5.042 | 4.997     | 5.094    |
| VB_CS (2 uA)         | 2.017 | 1.999     | 2.038    |
| VB_OP (10 uA)        | 10.09 | 10.00     | 10.19    |
| VRS leg (6.5 uA)     | 6.534 | 6.426     | 6.596    |
| VREF servo (1 uA)    | 1.007 | 0.998     | 1.017    |
| IRAMP, code 16 (3.2 uA) | 3.211 | 3.195  | 3.230    |
| max_ratio_error_pct  | 0.87  | 1.14      | 1.89     |
| supply_ua            | 68.0  | 66.8      | 69.2     |

Every branch is within 2% of plan at every corner, against the 5% row at tt. The error at
fast_hot is mostly the pin current itself (9.085 uA). The block draws 68 uA at tt, inside the
80 uA budget.
