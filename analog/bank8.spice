* ---------------------------------------------------------------------------
* bank8.spice: columns, ramp and bias at the far end of the rails
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Shared blocks, lines and the loads of the idle columns
* ---------------------------------------------------------------------------
.subckt bank_shared PRE SNK AZ AZB SMP SMPB PED RRST RRSTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IREF AVDD AVSS SVSS RAMP_FAR VBN_FAR VCAS_FAR VB_TAIL_FAR VB_CS_FAR VREF_FAR
+ VDD_FAR VSS_FAR SVSS_FAR idle=248

* shared blocks, at the supply pins
Xbias IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VCAS VB_TAIL VB_CS VREF VRS VRS_AZ VB_OP IRAMP AVDD AVSS bias_gen
Xramp IRAMP VRS VRS_AZ RRST RRSTB PED VB_OP RAMP AVDD AVSS ramp_gen

* on-macro decoupling, 1 nF
Xdecap AVDD AVSS sky130_fd_pr__cap_mim_m3_1 W=500 L=500 mult=2 m=2

* rails, 2 ohm end to end (wire estimate)
Rvdd_rail AVDD VDD_FAR 2
Rvss_rail AVSS VSS_FAR 2
Rsvss_rail SVSS SVSS_FAR 2

* ramp and bias nets across the bank, 14 mm of 1 um metal 3 (wire estimate)
Rramp_1 RAMP ramp_1 175
Cramp_1 ramp_1 AVSS 0.7p
Rramp_2 ramp_1 ramp_2 175
Cramp_2 ramp_2 AVSS 0.7p
Rramp_3 ramp_2 ramp_3 175
Cramp_3 ramp_3 AVSS 0.7p
Rramp_4 ramp_3 RAMP_FAR 175
Cramp_4 RAMP_FAR AVSS 0.7p
Rbias_vbn    VBN     VBN_FAR     500
Rbias_vcas   VCAS    VCAS_FAR    500
Rbias_tail   VB_TAIL VB_TAIL_FAR 500
Rbias_cs     VB_CS   VB_CS_FAR   500
Rbias_vref   VREF    VREF_FAR    500
Cbias_vbn    VBN_FAR     AVSS 2p
Cbias_vcas   VCAS_FAR    AVSS 2p
Cbias_tail   VB_TAIL_FAR AVSS 2p
Cbias_cs     VB_CS_FAR   AVSS 2p
Cbias_vref   VREF_FAR    AVSS 2p

* Sinks of the idle columns not simulated, with their held gates on VBN
* while SNK is high. Their lines sit at SVSS, so they draw no current and
* their gates take the larger triode charge.
Xsink_idle   SVSS_FAR VBN_FAR VCAS_FAR PRE SNK VDD_FAR SVSS_FAR col_sink mult={idle}

* Ramp load of the idle columns not simulated: Cr in series with the rest
* of X (Cs and the comparator input), since X floats from AZ off onwards.
* Rx_idle only gives the lumped X a DC level.
Xcr_idle   ramp_2 x_idle sky130_fd_pr__cap_mim_m3_1 W={155*sqrt(idle/248)} L={155*sqrt(idle/248)} mult=1 m=1
Xcs_idle   x_idle AVSS   sky130_fd_pr__cap_mim_m3_1 W={155*sqrt(idle/248)} L={155*sqrt(idle/248)} mult=1 m=1
Cgate_idle x_idle AVSS   50f m={idle}
Rx_idle    x_idle AVSS   1g

* Control lines: 14 mm of wire and the local driver inputs of the idle columns.
* PRE and SNK reach the idle sinks' own gates, so they carry the wire alone.
Cline_pre  PRE  AVSS 2.8p
Cline_az   AZ   AVSS 3.4p
Cline_azb  AZB  AVSS 3.4p
Cline_smp  SMP  AVSS 2.8p
Cline_smpb SMPB AVSS 2.8p
Cline_snk  SNK  AVSS 2.8p

* Sampled-bias switches, drivers and hold caps of the idle columns not
* simulated, which load the bias nets while SMP is high
Xsbias_idle VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB vbth_idle vbch_idle vrefh_idle VDD_FAR VSS_FAR col_sbias mult={idle}
.ends bank_shared

* ---------------------------------------------------------------------------
* Eight columns at the far end, 248 idle
* ---------------------------------------------------------------------------
.subckt bank8 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ CMPO0 CMPO1 CMPO2 CMPO3 CMPO4 CMPO5 CMPO6 CMPO7
+ PRE SNK AZ AZB SMP SMPB PED RRST RRSTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IREF RAMP_FAR AVDD AVSS SVSS
Xshared PRE SNK AZ AZB SMP SMPB PED RRST RRSTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IREF AVDD AVSS SVSS RAMP_FAR VBN_FAR VCAS_FAR VB_TAIL_FAR VB_CS_FAR VREF_FAR
+ VDD_FAR VSS_FAR SVSS_FAR bank_shared idle=248
Xcol0 COL0 RAMP_FAR VBN_FAR VCAS_FAR PRE SNK VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB AZ AZB CMPO0 VDD_FAR VSS_FAR SVSS_FAR column
Xcol1 COL1 RAMP_FAR VBN_FAR VCAS_FAR PRE SNK VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB AZ AZB CMPO1 VDD_FAR VSS_FAR SVSS_FAR column
Xcol2 COL2 RAMP_FAR VBN_FAR VCAS_FAR PRE SNK VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB AZ AZB CMPO2 VDD_FAR VSS_FAR SVSS_FAR column
Xcol3 COL3 RAMP_FAR VBN_FAR VCAS_FAR PRE SNK VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB AZ AZB CMPO3 VDD_FAR VSS_FAR SVSS_FAR column
Xcol4 COL4 RAMP_FAR VBN_FAR VCAS_FAR PRE SNK VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB AZ AZB CMPO4 VDD_FAR VSS_FAR SVSS_FAR column
Xcol5 COL5 RAMP_FAR VBN_FAR VCAS_FAR PRE SNK VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB AZ AZB CMPO5 VDD_FAR VSS_FAR SVSS_FAR column
Xcol6 COL6 RAMP_FAR VBN_FAR VCAS_FAR PRE SNK VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB AZ AZB CMPO6 VDD_FAR VSS_FAR SVSS_FAR column
Xcol7 COL7 RAMP_FAR VBN_FAR VCAS_FAR PRE SNK VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB AZ AZB CMPO7 VDD_FAR VSS_FAR SVSS_FAR column
.ends bank8

* ---------------------------------------------------------------------------
* Two columns at the far end, 254 idle (the tester's trim conversions)
* ---------------------------------------------------------------------------
.subckt bank2 COL0 COL1 CMPO0 CMPO1
+ PRE SNK AZ AZB SMP SMPB PED RRST RRSTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IREF RAMP_FAR AVDD AVSS SVSS
Xshared PRE SNK AZ AZB SMP SMPB PED RRST RRSTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IREF AVDD AVSS SVSS RAMP_FAR VBN_FAR VCAS_FAR VB_TAIL_FAR VB_CS_FAR VREF_FAR
+ VDD_FAR VSS_FAR SVSS_FAR bank_shared idle=254
Xcol0 COL0 RAMP_FAR VBN_FAR VCAS_FAR PRE SNK VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB AZ AZB CMPO0 VDD_FAR VSS_FAR SVSS_FAR column
Xcol1 COL1 RAMP_FAR VBN_FAR VCAS_FAR PRE SNK VB_TAIL_FAR VB_CS_FAR VREF_FAR SMP SMPB AZ AZB CMPO1 VDD_FAR VSS_FAR SVSS_FAR column
.ends bank2
