* ---------------------------------------------------------------------------
* col_sink.spice: cascoded 15 uA column sink with held gate
* ---------------------------------------------------------------------------
.subckt col_sink COL VBN VCAS PRE SNK VDD VSS mult=1

* device counts, each used for both mult and m
.param n_unit    = {mult}
.param n_source  = {4*mult}
.param n_cascode = {4*mult}

* ---------------------------------------------------------------------------
* sink
* ---------------------------------------------------------------------------
* Source and cascode are four units each, as in the bias_gen VBN branch
* (W=4 L=4 under a W=2 L=0.5 cascode), so the sink copies its 15 uA and its
* source drain sits at the reference drain voltage. The source's area keeps
* its flicker noise low on the column line.
XMsrc src_drain vbn_hold  VSS       VSS sky130_fd_pr__nfet_01v8      W=4 L=4   ad=1.16 as=1.16 pd=8.58  ps=8.58  mult={n_source}  m={n_source}
XMcas COL       vcas_hold src_drain VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult={n_cascode} m={n_cascode}

* Precharge pull-down, 3.3 V device because COL reaches 2.5 V. Its gate is
* the PRE line itself.
XMpre COL       PRE       VSS       VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult={n_unit}    m={n_unit}

* ---------------------------------------------------------------------------
* held gates
* ---------------------------------------------------------------------------
* Both gates are held from count 200, so the other lines' reset steps on
* the shared VBN and VCAS reach neither (doc/notes/col_sink-line-levels.md).
* COL then has 304 counts to follow the frozen kT/C and switch charge
* before AZ opens, and double sampling removes them.
XIs1 snk_inner SNK       VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={n_unit} m={n_unit}
XIs2 snk_inner SNK       VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XIs3 snk_gate  snk_inner VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={n_unit} m={n_unit}
XIs4 snk_gate  snk_inner VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}

* VBN sits near 0.72 V, so a lone standard-threshold NMOS conducts at
* 1.62 V and leaks less at 85 C than a low-threshold one. VCAS sits near
* 1.2 V, where only a PMOS conducts.
XSn  VBN  snk_gate  vbn_hold  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XSp  VCAS snk_inner vcas_hold VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}

* The source's own 0.55 pF of gate holds VBN. The cascode gate is small, so
* 0.1 pF holds VCAS. Larger caps left the 256 held gates uncharged in the
* first rows after power-up (doc/notes/col_sink-line-levels.md).
XCp  vcas_hold VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult={n_unit} m={n_unit}
.ends col_sink
