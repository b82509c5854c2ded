* ---------------------------------------------------------------------------
* bias_gen.spice: reference input, bias mirrors, levels and trim DAC
* ---------------------------------------------------------------------------
* Device counts (m) are multiplied by mult, so the whole block scales with it.
.subckt bias_gen IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VCAS VB_TAIL VB_CS VREF VRS VRS_AZ VB_OP IRAMP VDD VSS mult=1

* ---------------------------------------------------------------------------
* Regulated-cascode reference input
* ---------------------------------------------------------------------------
* W=1.1 L=2 at 9 uA sits at the zero-temperature-coefficient point of its Vgs,
* so the pin, and the board source's shunt loss, stay flat over temperature.
XMin      in_drain IREF     VSS      VSS sky130_fd_pr__nfet_01v8 W=1.1 L=2 ad=0.32 as=0.32 pd=2.78 ps=2.78 mult={mult} m={mult}
XMin_cas  IREF     reg_gate in_drain VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={mult} m={mult}

* The stability bench opens this gate lead to break the loop.
XRbreak   in_drain sense    VSS sky130_fd_pr__res_high_po_0p35 l=4 mult={mult} m={mult}

* error amplifier
XMamp     reg_gate sense    VSS      VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XMamp_ld  reg_gate pgate    VDD      VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={8*mult} m={8*mult}
XCcomp    reg_gate VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult={mult} m={mult}

* Start-up: conducts only while the pin rises above the regulator gate.
XMstart   VDD      IREF     reg_gate VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.15 as=0.15 pd=1.42 ps=1.42 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* PMOS distribution
* ---------------------------------------------------------------------------
* One PMOS unit (W=1 L=4) carries a 36th of the pin current, about 0.25 uA.
XMcopy    copy_drain IREF     VSS        VSS sky130_fd_pr__nfet_01v8 W=1.1 L=2 ad=0.32 as=0.32 pd=2.78 ps=2.78 mult={mult} m={mult}
XMcopy_c  pgate      reg_gate copy_drain VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={mult} m={mult}
XMp_ref   pgate      pgate    VDD        VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={36*mult} m={36*mult}

* ---------------------------------------------------------------------------
* Column sink bias
* ---------------------------------------------------------------------------
* VBN: W=2 L=2 at 3.75 uA, its drain held by a quarter-size sink cascode
XMp_vbn   VBN      pgate VDD      VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={15*mult} m={15*mult}
XMvbn_c   VBN      VCAS  vbn_drain VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XMvbn     vbn_drain VBN  VSS      VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}

* VCAS: cascode Vgs on top of 0.225 V (60 kohm at 3.75 uA)
XMp_vcas  VCAS     pgate VDD      VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={15*mult} m={15*mult}
XMvcas    VCAS     VCAS  vcas_src VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XRvcas    vcas_src VSS   VSS sky130_fd_pr__res_high_po_0p35 l=59.2 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* Comparator and ramp amplifier biases
* ---------------------------------------------------------------------------
XMp_tail  VB_TAIL  pgate   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={20*mult} m={20*mult}
XMtail    VB_TAIL  VB_TAIL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={mult} m={mult}
XMp_cs    VB_CS    pgate   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={8*mult} m={8*mult}
XMcs      VB_CS    VB_CS   VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XMp_op    VB_OP    pgate   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={40*mult} m={40*mult}
XMop      VB_OP    VB_OP   VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* Ramp start levels
* ---------------------------------------------------------------------------
* Vgs multiplier: VRS is a fixed ratio of the Vgs of Mlevel, which sits near
* its zero-temperature-coefficient point, so VRS does not follow the
* resistor corner.
XMp_lev   VRS      pgate     VDD      VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={26*mult} m={26*mult}
XMlevel   VRS      lev_gate  VSS      VSS sky130_fd_pr__nfet_01v8 W=0.55 L=2 ad=0.16 as=0.16 pd=1.68 ps=1.68 mult={mult} m={mult}
XRped     VRS      VRS_AZ    VSS sky130_fd_pr__res_high_po_0p35 l=7.06 mult={mult} m={mult}
XRtop     VRS_AZ   lev_gate  VSS sky130_fd_pr__res_high_po_0p35 l=116 mult={mult} m={mult}
XRmid     lev_gate vref_tap  VSS sky130_fd_pr__res_high_po_0p35 l=24 mult={mult} m={mult}
XRbot     vref_tap VSS       VSS sky130_fd_pr__res_high_po_0p35 l=450 mult={mult} m={mult}
XCvrs     VRS      VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult={mult} m={mult}
XCvrs_az  VRS_AZ   VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* VREF buffer
* ---------------------------------------------------------------------------
XMbuf_p   buf_mir  vref_tap buf_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={mult} m={mult}
XMbuf_n   VREF     VREF     buf_tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={mult} m={mult}
XMbuf_ld1 buf_mir  buf_mir  VDD      VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XMbuf_ld2 VREF     buf_mir  VDD      VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XMbuf_t   buf_tail VB_TAIL  VSS      VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={mult} m={mult}
XCvref    VREF     VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* Ramp current trim DAC
* ---------------------------------------------------------------------------
* A DAC unit is six PMOS units in series (about 42 nA): 61 fixed units plus
* 2^k units for bit k, so code 16 gives 77 units. Each bit is steered to
* IRAMP or dumped, so the supply current does not depend on the code.
.ends bias_gen
