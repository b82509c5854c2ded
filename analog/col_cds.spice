* ---------------------------------------------------------------------------
* col_cds.spice: charge-summing sampling caps of one column
* ---------------------------------------------------------------------------
.subckt col_cds COL RAMP X mult=1
.param n_unit = {mult}

* one 9.85 um unit each (200 fF), top plate (c0) on X
XCs X COL  sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult={n_unit} m={n_unit}
XCr X RAMP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult={n_unit} m={n_unit}
.ends col_cds
