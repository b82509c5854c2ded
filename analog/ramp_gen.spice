* stub, replaced by the block design
.subckt ramp_gen IRAMP VRS VRS_AZ RRST RRSTB PED VB_OP RAMP VDD VSS mult=1
.ends ramp_gen
