* ---------------------------------------------------------------------------
* col_sbias.spice: sampled and held comparator biases
* ---------------------------------------------------------------------------
.subckt col_sbias VB_TAIL VB_CS VREF SMP SMPB VBTH VBCH VREFH VDD VSS mult=1

* ---------------------------------------------------------------------------
* switch drivers
* ---------------------------------------------------------------------------
* SMP and SMPB each pass two inverters, so both gate phases see the same delay
XIa1 smpb1 SMP   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={mult} m={mult}
XIa2 smpb1 SMP   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XIa3 smp   smpb1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={mult} m={mult}
XIa4 smp   smpb1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XIb1 smp1  SMPB  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={mult} m={mult}
XIb2 smp1  SMPB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XIb3 smpb  smp1  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={mult} m={mult}
XIb4 smpb  smp1  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* sample switches
* ---------------------------------------------------------------------------
* Minimum transmission gates of low-threshold devices: both halves conduct
* near 0.9 V at 1.62 V, and their equal channel charges largely cancel.
XSt1 VB_TAIL smp  VBTH  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XSt2 VB_TAIL smpb VBTH  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XSc1 VB_CS   smp  VBCH  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XSc2 VB_CS   smpb VBCH  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XSr1 VREF    smp  VREFH VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XSr2 VREF    smpb VREFH VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* hold caps, 0.5 pF each, to VSS (all three devices are NMOS)
* ---------------------------------------------------------------------------
XCtail VBTH  VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 mult={mult} m={mult}
XCcs   VBCH  VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 mult={mult} m={mult}
XCref  VREFH VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 mult={mult} m={mult}
.ends col_sbias
