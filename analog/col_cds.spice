* ---------------------------------------------------------------------------
* col_cds.spice: charge-summing sampling caps of one column
* ---------------------------------------------------------------------------
.subckt col_cds COL RAMP X mult=1
.param n_unit = {mult}

* Four 4.81 um units each (50 fF, 200 fF a side), top plate (c0) on X.
* Cs and Cr share the unit shape and interleave in a common-centroid array.
XCs1 X COL  sky130_fd_pr__cap_mim_m3_1 W=4.81 L=4.81 mult={n_unit} m={n_unit}
XCs2 X COL  sky130_fd_pr__cap_mim_m3_1 W=4.81 L=4.81 mult={n_unit} m={n_unit}
XCs3 X COL  sky130_fd_pr__cap_mim_m3_1 W=4.81 L=4.81 mult={n_unit} m={n_unit}
XCs4 X COL  sky130_fd_pr__cap_mim_m3_1 W=4.81 L=4.81 mult={n_unit} m={n_unit}
XCr1 X RAMP sky130_fd_pr__cap_mim_m3_1 W=4.81 L=4.81 mult={n_unit} m={n_unit}
XCr2 X RAMP sky130_fd_pr__cap_mim_m3_1 W=4.81 L=4.81 mult={n_unit} m={n_unit}
XCr3 X RAMP sky130_fd_pr__cap_mim_m3_1 W=4.81 L=4.81 mult={n_unit} m={n_unit}
XCr4 X RAMP sky130_fd_pr__cap_mim_m3_1 W=4.81 L=4.81 mult={n_unit} m={n_unit}
.ends col_cds
