* stub, replaced by the block design
.subckt bias_gen IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VCAS VB_TAIL VB_CS VREF VRS VRS_AZ VB_OP IRAMP VDD VSS mult=1
.ends bias_gen
