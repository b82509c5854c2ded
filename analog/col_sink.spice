* ---------------------------------------------------------------------------
* col_sink.spice: cascoded 15 uA column sink with precharge
* ---------------------------------------------------------------------------
.subckt col_sink COL VBN VCAS PRE VSS mult=1

* device counts, each used for both mult and m
.param n_source  = {4*mult}
.param n_cascode = {4*mult}
.param n_pre     = {mult}

* Source and cascode are four units each, as in the bias_gen VBN branch
* (W=4 L=4 under a W=2 L=0.5 cascode), so the sink copies its 15 uA and its
* source drain sits at the reference drain voltage. The source's area keeps
* its flicker noise low on the column line.
XMsrc src_drain VBN  VSS       VSS sky130_fd_pr__nfet_01v8      W=4 L=4   ad=1.16 as=1.16 pd=8.58  ps=8.58  mult={n_source}  m={n_source}
XMcas COL       VCAS src_drain VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult={n_cascode} m={n_cascode}

* Precharge pull-down, 3.3 V device because COL reaches 2.5 V. Its gate is
* the PRE line itself, as the block has no logic supply.
XMpre COL       PRE  VSS       VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult={n_pre}     m={n_pre}
.ends col_sink
