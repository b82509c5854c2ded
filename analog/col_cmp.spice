* stub, replaced by the block design
.subckt col_cmp X VREFH VBTH VBCH AZ AZB CMPO VDD VSS mult=1
.ends col_cmp
