* ---------------------------------------------------------------------------
* ramp_bias.spice: bias block and column load of the ramp benches
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bias block from the board reference
* ---------------------------------------------------------------------------
* bias_gen as in the bank, fed from board_iref (supply.spice). The bias nets
* that ramp_gen does not use carry the hold caps of a few sampling columns.
.subckt ramp_bias TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VRS VRS_AZ VB_OP IRAMP VDD
Xiref  iref 0 board_iref
Xbias  iref TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bias_vbn bias_vcas bias_tail bias_cs bias_vref
+      VRS VRS_AZ VB_OP IRAMP VDD 0 bias_gen
Cvbn   bias_vbn  0 4p
Cvcas  bias_vcas 0 4p
Ctail  bias_tail 0 4p
Ccs    bias_cs   0 4p
Cvref  bias_vref 0 8p
.ends ramp_bias

* ---------------------------------------------------------------------------
* Column load
* ---------------------------------------------------------------------------
* One quarter of the 14 mm line with its 64 columns: Cr as MIM units into the
* lumped X, Cs (MIM, its COL side held by the column line) and the comparator
* input from X to ground. rx is small while auto-zero holds X and large once
* X floats.
.subckt ramp_quarter A B rx=1
.param columns = 64
Rw   A B 175
Cwa  A 0 0.35p
Cwb  B 0 0.35p
XCr  B x sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult={columns} m={columns}
XCs  x 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult={columns} m={columns}
Cin  x 0 {columns*30f}
Rx   x 0 {rx}
.ends ramp_quarter

* 14 mm of metal (700 ohm, 2.8 pF) with 256 columns
.subckt ramp_load RAMP rx=1
X1 RAMP n1 ramp_quarter rx={rx}
X2 n1   n2 ramp_quarter rx={rx}
X3 n2   n3 ramp_quarter rx={rx}
X4 n3   n4 ramp_quarter rx={rx}
.ends ramp_load
