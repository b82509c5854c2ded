* stub, replaced by the block design
.subckt col_cds COL RAMP X mult=1
.ends col_cds
