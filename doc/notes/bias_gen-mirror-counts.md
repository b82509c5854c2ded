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
0.25 uA. The following table gives the schematic figures at commit 3faa0cd.

| Branch (plan)        | tt    | slow_cold | fast_hot |
|----------------------|-------|-----------|----------|
| VBN (3.75 uA)        | 3.819 | 3.799     | 3.848    |
| VCAS (3.75 uA)       | 3.807 | 3.744     | 3.837    |
| VB_TAIL (5 uA)       | 5.090 | 5.062     | 5.132    |
| VB_CS (2 uA)         | 2.036 | 2.025     | 2.053    |
| VB_OP (10 uA)        | 10.18 | 10.13     | 10.26    |
| VRS leg (6.5 uA)     | 6.597 | 6.530     | 6.645    |
| VREF servo (1 uA)    | 1.017 | 1.011     | 1.025    |
| IRAMP, code 16 (3.2 uA) | 3.241 | 3.232  | 3.254    |
| max_ratio_error_pct  | 1.83  | 1.31      | 2.65     |
| supply_ua            | 68.3  | 66.4      | 70.4     |

Every branch is within 2.7% of plan at every corner, against the 5% row at tt. The error is
mostly the pin current itself (9.14 uA at tt, 9.16 uA at fast_hot), which is above the plan's
9 uA because the pin now sits at 0.86 V and loses less to the board source's 1 Mohm. The block
draws 68.3 uA at tt, inside the 80 uA budget.

The VBN branch has since become four units at 15 uA, a 1:1 copy of one sink
(bias_gen-vbn-settling.md); the figures above are of the commit named here.
