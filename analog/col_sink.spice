* ---------------------------------------------------------------------------
* col_sink.spice: cascoded 15 uA column sink with precharge
* ---------------------------------------------------------------------------
.subckt col_sink COL VBN VCAS PRE VSS mult=1
* current source
XMsrc ncas VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
* cascode
XMcas COL VCAS ncas VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={mult} m={mult}
* precharge pull-down
XMpre COL PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult={mult} m={mult}
.ends col_sink
