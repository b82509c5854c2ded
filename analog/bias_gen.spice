* ---------------------------------------------------------------------------
* bias_gen.spice: reference input, bias mirrors, levels and trim DAC
* ---------------------------------------------------------------------------
.subckt bias_gen IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VCAS VB_TAIL VB_CS VREF VRS VRS_AZ VB_OP IRAMP VDD VSS mult=1

* Device counts. Each count sets both mult (mismatch) and m (number) of its
* kit devices; an instance's own mult would shadow the block's inside m={}.
.param n_unit     = {mult}
.param n_ref_half = {2*mult}
.param n_amp_load = {8*mult}
.param n_master   = {220*mult}
.param n_pbias    = {36*mult}
.param n_vbn      = {60*mult}
.param n_vbn_ref  = {4*mult}
.param n_vcas     = {15*mult}
.param n_tail     = {20*mult}
.param n_cs       = {8*mult}
.param n_ref      = {4*mult}
.param n_line     = {8*mult}
.param n_op       = {40*mult}
.param n_level    = {26*mult}
.param n_fixed    = {62*mult}
.param n_bit0     = {1*mult}
.param n_bit1     = {2*mult}
.param n_bit2     = {4*mult}
.param n_bit3     = {8*mult}
.param n_bit4     = {16*mult}

* ---------------------------------------------------------------------------
* Reference input
* ---------------------------------------------------------------------------
* Regulated cascode. Min sits at the zero-temperature-coefficient point of
* its Vgs at 9 uA, so the pin and the board source's shunt loss stay flat
* over temperature. Min and each copy are a stack of two W=12.5 L=16 units
* in series, two in parallel, for four times the gate area of one unit,
* because their flicker noise reaches IRAMP one to one. W=12.5 puts the
* stack's zero-TC point at 9 uA. Every copy is the same stack, so the ratio
* holds despite the upper unit's body effect.
XMin           in_drain     IREF         in_mid       VSS          sky130_fd_pr__nfet_01v8      W=12.5  L=16    ad=3.63  as=3.63  pd=25.58  ps=25.58  mult={n_ref_half} m={n_ref_half}
XMin_low       in_mid       IREF         VSS          VSS          sky130_fd_pr__nfet_01v8      W=12.5  L=16    ad=3.63  as=3.63  pd=25.58  ps=25.58  mult={n_ref_half} m={n_ref_half}
XMin_cas       IREF         reg_gate     in_drain     VSS          sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58  mult={n_unit} m={n_unit}

* Gate lead of the error amplifier: the stability testbench opens it to
* break the loop.
XRbreak        in_drain     sense        VSS          sky130_fd_pr__res_high_po_0p35 l=4 mult={n_unit} m={n_unit}

* error amplifier
XMamp          reg_gate     sense        VSS          VSS          sky130_fd_pr__nfet_01v8      W=8     L=2     ad=2.32  as=2.32  pd=16.58  ps=16.58  mult={n_unit} m={n_unit}
XMamp_load     reg_gate     pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_amp_load} m={n_amp_load}
XCcomp         reg_gate     VSS          sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult={n_unit} m={n_unit}

* Start-up: conducts only while the pin stands above the regulator gate,
* which is the case when the loop has not started.
XMstart        VDD          IREF         reg_gate     VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=1     ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}

* Pin clamp. The board source is on before the supply, so it would lift
* the pin far above VDD; this device holds it within a diode of VDD, and is
* reverse biased once the supply is up.
XMclamp        VDD          VDD          IREF         VDD          sky130_fd_pr__pfet_01v8      W=1     L=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* Copies of the pin current
* ---------------------------------------------------------------------------
* DAC mirror. Its unit (W=1 L=8) carries 1/220 of the pin current, 41 nA,
* and every DAC cell is a whole number of units. Rcas puts 0.2 V across
* each unit, the same in the reference as in the outputs.
XMcopy         copy_drain   IREF         copy_mid     VSS          sky130_fd_pr__nfet_01v8      W=12.5  L=16    ad=3.63  as=3.63  pd=25.58  ps=25.58  mult={n_ref_half} m={n_ref_half}
XMcopy_low     copy_mid     IREF         VSS          VSS          sky130_fd_pr__nfet_01v8      W=12.5  L=16    ad=3.63  as=3.63  pd=25.58  ps=25.58  mult={n_ref_half} m={n_ref_half}
XMcopy_cas     pcas         reg_gate     copy_drain   VSS          sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58  mult={n_unit} m={n_unit}
XMpref         pref_src     pgate        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=8     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_master} m={n_master}
XMpref_cas     pgate        pcas         pref_src     VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_master} m={n_master}
XRcas          pgate        pcas         VSS          sky130_fd_pr__res_high_po_0p35 l=21 mult={n_unit} m={n_unit}

* bias mirror: unit W=1 L=4 at 1/36 of the pin current, 0.25 uA
XMcopy2        copy2_drain  IREF         copy2_mid    VSS          sky130_fd_pr__nfet_01v8      W=12.5  L=16    ad=3.63  as=3.63  pd=25.58  ps=25.58  mult={n_ref_half} m={n_ref_half}
XMcopy2_low    copy2_mid    IREF         VSS          VSS          sky130_fd_pr__nfet_01v8      W=12.5  L=16    ad=3.63  as=3.63  pd=25.58  ps=25.58  mult={n_ref_half} m={n_ref_half}
XMcopy2_cas    pbias_cas    reg_gate     copy2_drain  VSS          sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58  mult={n_unit} m={n_unit}
XMpbias        pbias_src    pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_pbias} m={n_pbias}
XMpbias_cas    pbias        pbias_cas    pbias_src    VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_pbias} m={n_pbias}
XRbias_cas     pbias        pbias_cas    VSS          sky130_fd_pr__res_high_po_0p35 l=21 mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* Column sink bias
* ---------------------------------------------------------------------------
* VBN: four W=4 L=4 units at 15 uA under four cascode units, a copy of one
* column's sink. The gates of the 256 sinks (about 100 pF) change their
* channel charge by some 20 pC when PRE takes the lines down and up again,
* and the start-up boost fires on the dip. Four units settle that within
* 0.6 us (one unit took 2.3 us and still moved 12 mV across the ramp). The
* area keeps the diode's flicker noise off the column lines.
XMpvbn         vbn_top      pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_vbn} m={n_vbn}
XMpvbn_cas     VBN          pbias_cas    vbn_top      VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_vbn} m={n_vbn}
XMvbn_cas      VBN          VCAS         vbn_drain    VSS          sky130_fd_pr__nfet_g5v0d10v5 W=2     L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   mult={n_vbn_ref} m={n_vbn_ref}
XMvbn          vbn_drain    VBN          VSS          VSS          sky130_fd_pr__nfet_01v8      W=4     L=4     ad=1.16  as=1.16  pd=8.58   ps=8.58   mult={n_vbn_ref} m={n_vbn_ref}

* VBN start-up boost. The sink gates would take the 15 uA branch about
* 4 us to charge. While VBN is more than about 30 mV low, the sense device
* (1/10 of a VBN unit) cannot take the 0.25 uA pull-up, and the inverter
* switches about 40 uA onto VBN; at the level it is off and draws nothing.
* The switch is a standard-threshold device because an LVT one leaks 50 nA
* into VBN at fast_hot.
XMvbn_sense    vbn_sense    VBN          VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.8   L=8     ad=0.23  as=0.23  pd=2.18   ps=2.18   mult={n_unit} m={n_unit}
XMvbn_pull     vbn_sense    pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_unit} m={n_unit}
XMvbn_inv_n    vbn_boost_b  vbn_sense    VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMvbn_inv_p    vbn_boost_b  vbn_sense    VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMvbn_boost    vbn_boost    pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=20    L=0.5   ad=5.8   as=5.8   pd=41.58  ps=41.58  mult={n_unit} m={n_unit}
XMvbn_switch   VBN          vbn_boost_b  vbn_boost    VDD          sky130_fd_pr__pfet_01v8      W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58   mult={n_unit} m={n_unit}

* VCAS: cascode Vgs over 0.225 V (60 kohm at 3.75 uA)
XMpvcas        vcas_top     pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_vcas} m={n_vcas}
XMpvcas_cas    VCAS         pbias_cas    vcas_top     VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_vcas} m={n_vcas}
XMvcas         VCAS         VCAS         vcas_src     VSS          sky130_fd_pr__nfet_g5v0d10v5 W=4     L=1     ad=1.16  as=1.16  pd=8.58   ps=8.58   mult={n_unit} m={n_unit}
XRvcas         vcas_src     VSS          VSS          sky130_fd_pr__res_high_po_0p35 l=59.2 mult={n_unit} m={n_unit}

* VCAS start-up boost, as for VBN, for the 256 held cascode gates. The
* sense device has 1/10 of the diode's W/L on the same source, so it drops
* its 0.25 uA pull-up about 0.1 V below the level, and the branch's own
* 3.75 uA does the rest.
XMvcas_sense   vcas_sense   VCAS         vcas_src     VSS          sky130_fd_pr__nfet_g5v0d10v5 W=0.42  L=1.05  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMvcas_pull    vcas_sense   pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_unit} m={n_unit}
XMvcas_inv_n   vcas_boost_b vcas_sense   VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMvcas_inv_p   vcas_boost_b vcas_sense   VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMvcas_boost   vcas_boost   pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=20    L=0.5   ad=5.8   as=5.8   pd=41.58  ps=41.58  mult={n_unit} m={n_unit}
XMvcas_switch  VCAS         vcas_boost_b vcas_boost   VDD          sky130_fd_pr__pfet_01v8      W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58   mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* Comparator and ramp amplifier biases
* ---------------------------------------------------------------------------
* The hold capacitors of 256 columns (128 pF) load VB_TAIL, VB_CS and VREF
* while SMP is high, so each line is driven by a native follower. A servo
* device of the column's geometry takes the mirror current with its gate at
* a replica follower's source, which sets the gate of both followers; the
* line then sits at the servo's Vgs. The followers charge the lines at
* power-up within microseconds. The sinks under the followers copy the pin.

* VB_TAIL: servo W=4 L=2 at 5 uA
XMptail        tail_top     pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_tail} m={n_tail}
XMptail_cas    tail_gate    pbias_cas    tail_top     VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_tail} m={n_tail}
XMtail_servo   tail_gate    tail_sense   VSS          VSS          sky130_fd_pr__nfet_01v8      W=4     L=2     ad=1.16  as=1.16  pd=8.58   ps=8.58   mult={n_unit} m={n_unit}
XRtail_lead    tail_rep     tail_sense   VSS          sky130_fd_pr__res_high_po_0p35 l=4 mult={n_unit} m={n_unit}
XMtail_rf      VDD          tail_gate    tail_rep     VSS          sky130_fd_pr__nfet_03v3_nvt  W=1     L=0.9   ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_unit} m={n_unit}
XMtail_rs      tail_rep     IREF         VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.63  L=16    ad=0.18  as=0.18  pd=1.84   ps=1.84   mult={n_unit} m={n_unit}
XMtail_fol     VDD          tail_gate    VB_TAIL      VSS          sky130_fd_pr__nfet_03v3_nvt  W=1     L=0.9   ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_line} m={n_line}
XMtail_ls      VB_TAIL      IREF         VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.63  L=16    ad=0.18  as=0.18  pd=1.84   ps=1.84   mult={n_line} m={n_line}
XCtail_comp    tail_gate    VSS          sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult={n_unit} m={n_unit}

* VB_CS: servo W=2 L=2 at 2 uA
XMpcs          cs_top       pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_cs} m={n_cs}
XMpcs_cas      cs_gate      pbias_cas    cs_top       VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_cs} m={n_cs}
XMcs_servo     cs_gate      cs_sense     VSS          VSS          sky130_fd_pr__nfet_01v8      W=2     L=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   mult={n_unit} m={n_unit}
XRcs_lead      cs_rep       cs_sense     VSS          sky130_fd_pr__res_high_po_0p35 l=4 mult={n_unit} m={n_unit}
XMcs_rf        VDD          cs_gate      cs_rep       VSS          sky130_fd_pr__nfet_03v3_nvt  W=1     L=0.9   ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_unit} m={n_unit}
XMcs_rs        cs_rep       IREF         VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.63  L=16    ad=0.18  as=0.18  pd=1.84   ps=1.84   mult={n_unit} m={n_unit}
XMcs_fol       VDD          cs_gate      VB_CS        VSS          sky130_fd_pr__nfet_03v3_nvt  W=1     L=0.9   ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_line} m={n_line}
XMcs_ls        VB_CS        IREF         VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.63  L=16    ad=0.18  as=0.18  pd=1.84   ps=1.84   mult={n_line} m={n_line}
XCcs_comp      cs_gate      VSS          sky130_fd_pr__cap_mim_m3_1 W=14 L=14 mult={n_unit} m={n_unit}

* VREF: servo W=0.65 L=8.35 at 1 uA sits at 0.9 V, near the density of Mlevel
XMpvref        vref_top     pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_ref} m={n_ref}
XMpvref_cas    vref_gate    pbias_cas    vref_top     VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_ref} m={n_ref}
XMvref_servo   vref_gate    vref_sense   VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.65  L=8.35  ad=0.19  as=0.19  pd=1.88   ps=1.88   mult={n_unit} m={n_unit}
XRvref_lead    vref_rep     vref_sense   VSS          sky130_fd_pr__res_high_po_0p35 l=4 mult={n_unit} m={n_unit}
XMvref_rf      VDD          vref_gate    vref_rep     VSS          sky130_fd_pr__nfet_03v3_nvt  W=1     L=0.9   ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_unit} m={n_unit}
XMvref_rs      vref_rep     IREF         VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.63  L=16    ad=0.18  as=0.18  pd=1.84   ps=1.84   mult={n_unit} m={n_unit}
XMvref_fol     VDD          vref_gate    VREF         VSS          sky130_fd_pr__nfet_03v3_nvt  W=1     L=0.9   ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_line} m={n_line}
XMvref_ls      VREF         IREF         VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.63  L=16    ad=0.18  as=0.18  pd=1.84   ps=1.84   mult={n_line} m={n_line}
XCvref_comp    vref_gate    VSS          sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult={n_unit} m={n_unit}
XCvref         VREF         VSS          sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult={n_unit} m={n_unit}

* VB_OP: W=4 L=1 at 10 uA
XMpop          op_top       pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_op} m={n_op}
XMpop_cas      VB_OP        pbias_cas    op_top       VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_op} m={n_op}
XMop           VB_OP        VB_OP        VSS          VSS          sky130_fd_pr__nfet_01v8      W=4     L=1     ad=1.16  as=1.16  pd=8.58   ps=8.58   mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* Ramp start levels
* ---------------------------------------------------------------------------
* Vgs multiplier. VRS is a resistor ratio times the Vgs of Mlevel, which
* sits near its zero-temperature-coefficient point at 4.5 uA, so VRS follows
* neither the resistor corner nor temperature. It does follow the process,
* so VRS is set to 1.255 V at tt to stay near 1.2 V at fast_hot, where the
* ramp's 1.048 V span would otherwise reach the output stage's floor.
* VRS_AZ is a tap of the same divider, 6.5 mV below VRS: the pedestal,
* with the charge that X keeps when AZ opens, puts a dark column near code 3
* (row bench at trim code 16, first row after reset). Mlevel is large for
* its flicker noise, and the 20 pF on VRS and on VRS_AZ put the pole of the
* level near 90 kHz, which keeps the noise of the leg off the ramp.
XMplev         lev_top      pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_level} m={n_level}
XMplev_cas     VRS          pbias_cas    lev_top      VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_level} m={n_level}
XMlevel        VRS          level_gate   VSS          VSS          sky130_fd_pr__nfet_01v8      W=6     L=16    ad=1.74  as=1.74  pd=12.58  ps=12.58  mult={n_unit} m={n_unit}
XRped          VRS          VRS_AZ       VSS          sky130_fd_pr__res_high_po_0p35 l=3.27 mult={n_unit} m={n_unit}
XRtop          VRS_AZ       level_gate   VSS          sky130_fd_pr__res_high_po_0p35 l=201.69 mult={n_unit} m={n_unit}
XRbot          level_gate   VSS          VSS          sky130_fd_pr__res_high_po_0p35 l=426.0 mult={n_unit} m={n_unit}
XCvrs          VRS          VSS          sky130_fd_pr__cap_mim_m3_1 W=100 L=100 mult={n_unit} m={n_unit}
XCvrs_az       VRS_AZ       VSS          sky130_fd_pr__cap_mim_m3_1 W=100 L=100 mult={n_unit} m={n_unit}

* VRS start-up boost, as for VBN: the sense device has 1/6 of the W/L of
* Mlevel on the same gate, and the boost gives about 16 uA until the level is
* near. A larger boost overshoots by the lag of level_gate.
XMvrs_sense    vrs_sense    level_gate   VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.5   L=8     ad=0.15  as=0.15  pd=1.58   ps=1.58   mult={n_unit} m={n_unit}
XMvrs_pull     vrs_sense    pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_unit} m={n_unit}
XMvrs_inv_n    vrs_boost_b  vrs_sense    VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMvrs_inv_p    vrs_boost_b  vrs_sense    VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMvrs_boost    vrs_boost    pbias        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58  mult={n_unit} m={n_unit}
XMvrs_switch   VRS          vrs_boost_b  vrs_boost    VDD          sky130_fd_pr__pfet_01v8      W=4     L=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58   mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* Ramp current trim DAC
* ---------------------------------------------------------------------------
* 62 fixed units plus 2^k units for bit k: code 16 gives 78 units (3.2 uA)
* and a step of 1/78 (1.28 %), inside the 1.0 to 1.3 % window.
* Each bit is steered to IRAMP or dumped, so the supply current does not
* depend on the code.
XMdac_fix      dac_fix_top  pgate        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=8     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_fixed} m={n_fixed}
XMdac_fix_cas  IRAMP        pcas         dac_fix_top  VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_fixed} m={n_fixed}
XMdac0         dac0_top     pgate        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=8     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_bit0} m={n_bit0}
XMdac0_cas     bit0         pcas         dac0_top     VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_bit0} m={n_bit0}
XMdac1         dac1_top     pgate        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=8     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_bit1} m={n_bit1}
XMdac1_cas     bit1         pcas         dac1_top     VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_bit1} m={n_bit1}
XMdac2         dac2_top     pgate        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=8     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_bit2} m={n_bit2}
XMdac2_cas     bit2         pcas         dac2_top     VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_bit2} m={n_bit2}
XMdac3         dac3_top     pgate        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=8     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_bit3} m={n_bit3}
XMdac3_cas     bit3         pcas         dac3_top     VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_bit3} m={n_bit3}
XMdac4         dac4_top     pgate        VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=8     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_bit4} m={n_bit4}
XMdac4_cas     bit4         pcas         dac4_top     VDD          sky130_fd_pr__pfet_01v8_lvt  W=1     L=4     ad=0.29  as=0.29  pd=2.58   ps=2.58   mult={n_bit4} m={n_bit4}

* bit steering
XMbit0_on      IRAMP        trim0_n      bit0         VDD          sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMbit0_off     VSS          trim0_b      bit0         VDD          sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMbit1_on      IRAMP        trim1_n      bit1         VDD          sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMbit1_off     VSS          trim1_b      bit1         VDD          sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMbit2_on      IRAMP        trim2_n      bit2         VDD          sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMbit2_off     VSS          trim2_b      bit2         VDD          sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMbit3_on      IRAMP        trim3_n      bit3         VDD          sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMbit3_off     VSS          trim3_b      bit3         VDD          sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMbit4_on      IRAMP        trim4_n      bit4         VDD          sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMbit4_off     VSS          trim4_b      bit4         VDD          sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}

* trim input buffers
XMtrim0_n1     trim0_n      TRIM0        VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMtrim0_p1     trim0_n      TRIM0        VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   mult={n_unit} m={n_unit}
XMtrim0_n2     trim0_b      trim0_n      VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMtrim0_p2     trim0_b      trim0_n      VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   mult={n_unit} m={n_unit}
XMtrim1_n1     trim1_n      TRIM1        VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMtrim1_p1     trim1_n      TRIM1        VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   mult={n_unit} m={n_unit}
XMtrim1_n2     trim1_b      trim1_n      VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMtrim1_p2     trim1_b      trim1_n      VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   mult={n_unit} m={n_unit}
XMtrim2_n1     trim2_n      TRIM2        VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMtrim2_p1     trim2_n      TRIM2        VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   mult={n_unit} m={n_unit}
XMtrim2_n2     trim2_b      trim2_n      VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMtrim2_p2     trim2_b      trim2_n      VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   mult={n_unit} m={n_unit}
XMtrim3_n1     trim3_n      TRIM3        VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMtrim3_p1     trim3_n      TRIM3        VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   mult={n_unit} m={n_unit}
XMtrim3_n2     trim3_b      trim3_n      VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMtrim3_p2     trim3_b      trim3_n      VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   mult={n_unit} m={n_unit}
XMtrim4_n1     trim4_n      TRIM4        VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMtrim4_p1     trim4_n      TRIM4        VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   mult={n_unit} m={n_unit}
XMtrim4_n2     trim4_b      trim4_n      VSS          VSS          sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   mult={n_unit} m={n_unit}
XMtrim4_p2     trim4_b      trim4_n      VDD          VDD          sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26   mult={n_unit} m={n_unit}
.ends bias_gen
