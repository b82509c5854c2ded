* ---------------------------------------------------------------------------
* ramp_gen.spice: Miller integrator ramp with reset and pedestal
* ---------------------------------------------------------------------------
.subckt ramp_gen IRAMP VRS VRS_AZ RRST RRSTB PED VB_OP RAMP VDD VSS mult=1

* device counts, each used for both mult and m
.param n_input = {2*mult}

* ---------------------------------------------------------------------------
* Switch drivers
* ---------------------------------------------------------------------------
* reset gates, minimum inverters, one from each pin so both edges arrive together
XMrn_p rst_n RRST  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={mult} m={mult}
XMrn_n rst_n RRST  VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={mult} m={mult}
XMrp_p rst_p RRSTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={mult} m={mult}
XMrp_n rst_p RRSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={mult} m={mult}

* pedestal select
XMpb_p ped_n PED   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={mult} m={mult}
XMpb_n ped_n PED   VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={mult} m={mult}
XMpd_p ped_p ped_n VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={mult} m={mult}
XMpd_n ped_p ped_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* Reference select
* ---------------------------------------------------------------------------
* small gates only, since vpos draws no current
XMsr_n vpos ped_p VRS    VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={mult} m={mult}
XMsr_p vpos ped_n VRS    VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XMsa_n vpos ped_n VRS_AZ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={mult} m={mult}
XMsa_p vpos ped_p VRS_AZ VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* Integrating capacitor and reset switch
* ---------------------------------------------------------------------------
* 20 pF as four 5 pF units
XCint1 IRAMP RAMP sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 mult={mult} m={mult}
XCint2 IRAMP RAMP sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 mult={mult} m={mult}
XCint3 IRAMP RAMP sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 mult={mult} m={mult}
XCint4 IRAMP RAMP sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 mult={mult} m={mult}

* IRAMP flows through this gate during reset, so its on resistance (about
* 1 kohm, mostly the PMOS at 1.2 V) offsets RAMP by a few mV below the reference
XMrs_n RAMP rst_p IRAMP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XMrs_p RAMP rst_n IRAMP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* Sink bias
* ---------------------------------------------------------------------------
* The output sink must stay saturated with RAMP at 0.15 V, so it runs from a
* local 5 uA diode at an eighth of the current density of the VB_OP diode.
* L = 3 keeps its output conductance low at the bottom of the span, where the
* output stage's gain sets the bend of the ramp.
XMbn   bp   VB_OP VSS VSS sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult={mult} m={mult}
XMbp   bp   bp    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4  L=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult={mult} m={mult}
XMbm   bn   bp    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4  L=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult={mult} m={mult}
XMbd   bn   bn    VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=3 nf=4 ad=7.0  as=10.4  pd=53.8  ps=79.6  mult={mult} m={mult}

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
* NMOS pair because the inputs sit at 1.2 V with a 1.62 V supply; LVT mirror
* because a standard PMOS diode needs 1.3 V and would push the pair into
* triode. The stage runs at 20 uA in two units of each device, since its
* thermal noise reaches RAMP at both samples of the conversion; Cc grows with
* gm, so GBW = gm/Cc stays.
XMtail tail VB_OP VSS  VSS sky130_fd_pr__nfet_01v8 W=4  L=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult={n_input} m={n_input}
XMinm  nmir inm_gate tail VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=5.8  as=8.7  pd=45.8  ps=68.7  mult={n_input} m={n_input}
XMinp  n1   vpos  tail VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=5.8  as=8.7  pd=45.8  ps=68.7  mult={n_input} m={n_input}
XMmir  nmir nmir  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=18.3  ps=36.6  mult={n_input} m={n_input}
XMmo   n1   nmir  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=18.3  ps=36.6  mult={n_input} m={n_input}

* Loop test point: a metal link in the lead to the inverting gate. ramp_stb
* opens it and injects across its two ends.
Rtest  IRAMP inm_gate sky130_fd_pr__res_generic_m1 W=0.14 L=1 m={mult}

* ---------------------------------------------------------------------------
* Output stage and compensation
* ---------------------------------------------------------------------------
* output PMOS at 10 times the mirror current and W/L, so n1 sits near the
* mirror's gate voltage; sink at 20 times the local diode (100 uA), enough gm
* to keep the output pole above the unity-gain frequency with 53 pF
XMout  RAMP n1    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16 ad=23.2 as=25.4 pd=183 ps=199 mult={mult} m={mult}
XMsink RAMP bn    VSS VSS sky130_fd_pr__nfet_01v8 W=960 L=3 nf=80 ad=139 as=141 pd=1120 ps=1130 mult={mult} m={mult}

* Cc 8 pF for about 3 MHz of GBW; Rz about 3.5 kohm puts the zero near the
* output pole of the 51 pF reset load
XCc  nz n1 sky130_fd_pr__cap_mim_m3_1 W=63.6 L=63.6 mult={mult} m={mult}
XRz  RAMP nz VSS sky130_fd_pr__res_high_po W=1 L=11 mult={mult} m={mult}

.ends ramp_gen
