* stub, replaced by the block design
.subckt col_sbias VB_TAIL VB_CS VREF SMP SMPB VBTH VBCH VREFH VDD VSS mult=1
.ends col_sbias
