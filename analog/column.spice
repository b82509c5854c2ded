* ---------------------------------------------------------------------------
* column.spice: one ADC column of the bank
* ---------------------------------------------------------------------------
.subckt column COL RAMP VBN VCAS PRE SNK VB_TAIL VB_CS VREF SMP SMPB AZ AZB CMPO VDD VSS SVSS mult=1
* The line current returns on SVSS, so that it never moves the comparator's
* reference ground with the image.
Xsink  COL VBN VCAS PRE SNK VDD SVSS col_sink mult={mult}
Xcds   COL RAMP X col_cds mult={mult}
Xsbias VB_TAIL VB_CS VREF SMP SMPB VBTH VBCH VREFH VDD VSS col_sbias mult={mult}
Xcmp   X VREFH VBTH VBCH AZ AZB CMPO VDD VSS col_cmp mult={mult}

* wire estimates, 55 um pitch column
Cwire_x   X   VSS 2f
Cwire_col COL VSS 15f
.ends column
