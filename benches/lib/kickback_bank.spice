* ---------------------------------------------------------------------------
* kickback_bank.spice: shared blocks, rails and idle columns of the bank
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bank without its converting columns
* ---------------------------------------------------------------------------
* bias_gen and ramp_gen sit at the supply pins. The converting columns hang
* on the far ends (the *_FAR ports), the 186 idle columns halfway along the
* ramp, bias and ground wires.
.subckt kickback_bank IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PED RRST RRSTB SMP SMPB PRE SNK
+ RAMP_FAR VBN_FAR VCAS_FAR VB_TAIL_FAR VB_CS_FAR VREF_FAR VDD_FAR VSS_FAR SVSS_FAR AVDD AVSS SVSS
+ tpre=0.3u tsel=0.6u treset=3.5u idle_dv=0.3
.param idle = 186

* shared blocks
Xbias IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vbn vcas vb_tail vb_cs vref vrs vrs_az vb_op iramp AVDD AVSS bias_gen
Xramp iramp vrs vrs_az RRST RRSTB PED vb_op ramp AVDD AVSS ramp_gen

* on-macro decoupling, 1 nF
Xdecap AVDD AVSS sky130_fd_pr__cap_mim_m3_1 W=500 L=500 mult=2 m=2

* rails, 2 ohm end to end
Rvdd_rail   AVDD    VDD_FAR 2
Rvss_rail_1 AVSS    vss_mid 1
Rvss_rail_2 vss_mid VSS_FAR 1
Rsvss_rail_1 SVSS    svss_mid 1
Rsvss_rail_2 svss_mid SVSS_FAR 1

* ramp wire, 14 mm of 1 um metal 3 in four sections
Rramp_1 ramp   ramp_1   175
Cramp_1 ramp_1 AVSS     0.7p
Rramp_2 ramp_1 ramp_mid 175
Cramp_2 ramp_mid AVSS   0.7p
Rramp_3 ramp_mid ramp_3 175
Cramp_3 ramp_3 AVSS     0.7p
Rramp_4 ramp_3 RAMP_FAR 175
Cramp_4 RAMP_FAR AVSS   0.7p

* bias wires, 500 ohm and 2 pF each, in two halves
Rvbn_1   vbn      vbn_mid  250
Rvbn_2   vbn_mid  VBN_FAR  250
Rvcas_1  vcas     vcas_mid 250
Rvcas_2  vcas_mid VCAS_FAR 250
Rtail_1  vb_tail  tail_mid 250
Rtail_2  tail_mid VB_TAIL_FAR 250
Rcs_1    vb_cs    cs_mid   250
Rcs_2    cs_mid   VB_CS_FAR 250
Rvref_1  vref     vref_mid 250
Rvref_2  vref_mid VREF_FAR 250
Cvbn_1   vbn_mid     AVSS 1p
Cvbn_2   VBN_FAR     AVSS 1p
Cvcas_1  vcas_mid    AVSS 1p
Cvcas_2  VCAS_FAR    AVSS 1p
Ctail_1  tail_mid    AVSS 1p
Ctail_2  VB_TAIL_FAR AVSS 1p
Ccs_1    cs_mid      AVSS 1p
Ccs_2    VB_CS_FAR   AVSS 1p
Cvref_1  vref_mid    AVSS 1p
Cvref_2  VREF_FAR    AVSS 1p

* ---------------------------------------------------------------------------
* Idle columns
* ---------------------------------------------------------------------------
* Ramp: Cr in series with the rest of X (Cs to the idle line and the
* comparator input), since X floats from auto-zero off onwards. Rx_idle
* only sets X at DC.
XCr_idle ramp_mid x_idle sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult={idle} m={idle}
XCs_idle x_idle col_idle sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult={idle} m={idle}
Cin_idle x_idle AVSS {idle*30f}
Rx_idle  x_idle AVSS 1g

* Sampled biases: the columns' own sample switches and hold caps, with the
* gates of the tail (W=4.4 L=2), the CS load (W=2 L=2) and the input pair's
* reference side (W=6 L=0.5) on the held nodes
Xsb_idle tail_mid cs_mid vref_mid SMP SMPB vbth_idle vbch_idle vrefh_idle AVDD AVSS col_sbias mult={idle}
Cvbth_idle  vbth_idle  AVSS {idle*49f}
Cvbch_idle  vbch_idle  AVSS {idle*23f}
Cvrefh_idle vrefh_idle AVSS {idle*22f}

* Sinks on a lumped line, 0.3 V unless the frame case sets it. They stay
* devices, not gate capacitors, because each sink's channel charge on VBN
* and VCAS changes by tens of fC between the precharge (triode) and the
* conversion (saturation).
Xsink_idle col_idle vbn_mid vcas_mid PRE SNK AVDD svss_mid col_sink mult={idle}
Xin_idle   col_idle column_input step={idle_dv} lines={idle} tpre={tpre} tsel={tsel} treset={treset}
.ends kickback_bank

* ---------------------------------------------------------------------------
* Column lines
* ---------------------------------------------------------------------------
* A group of identical panel lines with their bumps and pads, merged into
* one: R divided and C multiplied by the count. 20 sections of 169 mm.
.subckt line_group FAR PIN lines=1
.param rsec = {295/lines}
.param csec = {1.69p*lines}
R1  FAR n1  {rsec}
R2  n1  n2  {rsec}
R3  n2  n3  {rsec}
R4  n3  n4  {rsec}
R5  n4  n5  {rsec}
R6  n5  n6  {rsec}
R7  n6  n7  {rsec}
R8  n7  n8  {rsec}
R9  n8  n9  {rsec}
R10 n9  n10 {rsec}
R11 n10 n11 {rsec}
R12 n11 n12 {rsec}
R13 n12 n13 {rsec}
R14 n13 n14 {rsec}
R15 n14 n15 {rsec}
R16 n15 n16 {rsec}
R17 n16 n17 {rsec}
R18 n17 n18 {rsec}
R19 n18 n19 {rsec}
R20 n19 chip {rsec}
C0  FAR 0 {csec/2}
C1  n1  0 {csec}
C2  n2  0 {csec}
C3  n3  0 {csec}
C4  n4  0 {csec}
C5  n5  0 {csec}
C6  n6  0 {csec}
C7  n7  0 {csec}
C8  n8  0 {csec}
C9  n9  0 {csec}
C10 n10 0 {csec}
C11 n11 0 {csec}
C12 n12 0 {csec}
C13 n13 0 {csec}
C14 n14 0 {csec}
C15 n15 0 {csec}
C16 n16 0 {csec}
C17 n17 0 {csec}
C18 n18 0 {csec}
C19 n19 0 {csec}
C20 chip 0 {csec/2 + 50f*lines}
Rbump chip PIN {0.1/lines}
Cpad  PIN  0   {0.3p*lines}
.ends line_group

* Column input: a bench source of 2 kohm (the pixel follower). It holds the
* previous row's reset level until count 0, sits at 0 V while no row is
* selected, so that the precharge draws no current from it, takes the
* signal level at count 48 and the reset level at count 512.
.subckt column_input PIN vreset=1.42 step=0 tpre=0.3u tsel=0.6u treset=3.5u lines=1
Vsrc  src 0 pwl(0 {vreset} {tpre} {vreset} {tpre+20n} 0 {tsel} 0 {tsel+20n} {vreset-step}
+               {treset} {vreset-step} {treset+20n} {vreset})
Rsrc  src far {2k/lines}
Xline far PIN line_group lines={lines}
.ends column_input
