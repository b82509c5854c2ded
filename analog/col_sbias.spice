* ---------------------------------------------------------------------------
* col_sbias.spice: sampled and held comparator biases
* ---------------------------------------------------------------------------
.subckt col_sbias VB_TAIL VB_CS VREF SMP SMPB VBTH VBCH VREFH VDD VSS mult=1
.param n_unit = {mult}

* ---------------------------------------------------------------------------
* switch drivers
* ---------------------------------------------------------------------------
* SMP and SMPB each pass two inverters, so both gate phases see the same delay.
* The inner nodes must never take a port's name, because ngspice folds case.
XIa1 smpb_inner SMP        VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={n_unit} m={n_unit}
XIa2 smpb_inner SMP        VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XIa3 smp_gate   smpb_inner VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={n_unit} m={n_unit}
XIa4 smp_gate   smpb_inner VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XIb1 smp_inner  SMPB       VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={n_unit} m={n_unit}
XIb2 smp_inner  SMPB       VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XIb3 smpb_gate  smp_inner  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={n_unit} m={n_unit}
XIb4 smpb_gate  smp_inner  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* sample switches
* ---------------------------------------------------------------------------
* Minimum transmission gates of low-threshold devices: both halves conduct
* near 0.9 V at 1.62 V, and their equal channel charges largely cancel.
XSt1 VB_TAIL smp_gate  VBTH  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XSt2 VB_TAIL smpb_gate VBTH  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XSc1 VB_CS   smp_gate  VBCH  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XSc2 VB_CS   smpb_gate VBCH  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XSr1 VREF    smp_gate  VREFH VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XSr2 VREF    smpb_gate VREFH VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* hold caps, 0.5 pF each, to VSS (all three devices are NMOS)
* ---------------------------------------------------------------------------
XCtail VBTH  VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 mult={n_unit} m={n_unit}
XCcs   VBCH  VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 mult={n_unit} m={n_unit}
XCref  VREFH VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 mult={n_unit} m={n_unit}
.ends col_sbias
