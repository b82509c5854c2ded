* ---------------------------------------------------------------------------
* column.spice: one ADC column of the bank
* ---------------------------------------------------------------------------
.subckt column COL RAMP VBN VCAS PRE VB_TAIL VB_CS VREF SMP SMPB AZ AZB CMPO VDD VSS mult=1
Xsink  COL VBN VCAS PRE VSS col_sink mult={mult}
Xcds   COL RAMP X col_cds mult={mult}
Xsbias VB_TAIL VB_CS VREF SMP SMPB VBTH VBCH VREFH VDD VSS col_sbias mult={mult}
Xcmp   X VREFH VBTH VBCH AZ AZB CMPO VDD VSS col_cmp mult={mult}

* wire estimates, 55 um pitch column
Cwire_x   X   VSS 2f
Cwire_col COL VSS 15f
.ends column
