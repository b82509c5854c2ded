* ---------------------------------------------------------------------------
* col_cmp.spice: auto-zeroed column comparator
* ---------------------------------------------------------------------------
.subckt col_cmp X VREFH VBTH VBCH AZ AZB CMPO VDD VSS mult=1
.param n_unit = {mult}

* ---------------------------------------------------------------------------
* switch drivers
* ---------------------------------------------------------------------------
* AZ and AZB each pass two inverters, so both gate phases see the same delay.
* The inner nodes must never take a port's name: ngspice folds case, and
* az_gate written as "az" would tie each driver's output back to its input.
XIa1 azb_inner AZ        VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={n_unit} m={n_unit}
XIa2 azb_inner AZ        VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XIa3 az_gate   azb_inner VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={n_unit} m={n_unit}
XIa4 az_gate   azb_inner VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XIb1 az_inner  AZB       VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={n_unit} m={n_unit}
XIb2 az_inner  AZB       VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XIb3 azb_gate  az_inner  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={n_unit} m={n_unit}
XIb4 azb_gate  az_inner  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}

* Late copy of az_gate for the band-limit switch, two slow inverters behind.
* XId4's long gate makes az_late fall slowly, so the large XSo returns its
* channel charge while the preamplifier still holds the output. A fast edge
* kicked the output down by 90 mV at fast_hot, which pulled X and the ramp
* below the auto-zero level and fired every comparator until PED arrived.
XId1 late_inner az_gate    VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XId2 late_inner az_gate    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XId3 az_late    late_inner VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XId4 az_late    late_inner VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* preamplifier
* ---------------------------------------------------------------------------
* Input pair: low-threshold devices, whose flicker noise in this PDK is an
* order below that of nfet_01v8 at equal area. W*L = 3 um2 keeps C_X under
* 450 fF. L = 0.5 sets the open-loop gain near 45, and with it the output
* pole that band-limits the comparator during the ramp.
XM1 out  X     tail VSS sky130_fd_pr__nfet_01v8_lvt W=6   L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult={n_unit} m={n_unit}
XM2 mir  VREFH tail VSS sky130_fd_pr__nfet_01v8_lvt W=6   L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult={n_unit} m={n_unit}
* Load in strong inversion, gm3/gm1 about 0.26. The plain pfet needs 1.25 V
* at -20 C, which would push the pair out of saturation at 1.62 V.
XM3 mir  mir   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=2   L=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  mult={n_unit} m={n_unit}
XM4 out  mir   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=2   L=2   ad=0.58 as=0.58 pd=4.58  ps=4.58  mult={n_unit} m={n_unit}
* tail: the VB_TAIL diode's shape at 1.1 times its width, 5.5 uA for gm1 >= 50 uS at 85 C
XM0 tail VBTH  VSS  VSS sky130_fd_pr__nfet_01v8     W=4.4 L=2   ad=1.28 as=1.28 pd=9.38  ps=9.38  mult={n_unit} m={n_unit}

* auto-zero switch: minimum gate, low threshold to conduct at 0.9 V from 1.62 V
XSa1 out az_gate  X VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XSa2 out azb_gate X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* output band limits
* ---------------------------------------------------------------------------
* 2 pF joins the output only during auto-zero. It sets the loop bandwidth,
* and so the OTA's share of the noise that X keeps when AZ opens. The switch
* opens after the late copy of AZ, once X is already isolated, and its charge
* only moves the output, which the preamplifier restores.
XSo  out  az_late band_hold VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult={n_unit} m={n_unit}
XCaz band_hold VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 mult={n_unit} m={n_unit}

* 25 fF stays on the output. With the preamplifier's gain near 45 it puts the
* open-loop pole near 5 MHz, which band-limits the comparator's noise during
* the ramp at the cost of about 20 ns of decision delay.
XCramp out VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* gain stage
* ---------------------------------------------------------------------------
* coupling cap: 50 fF against about 20 fF of M5's gate
XCc gate out sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult={n_unit} m={n_unit}

* During auto-zero Sb ties M5 as a diode, so M5 settles at exactly the current
* of M6 and the stage leaves auto-zero at its own trip point. The PMOS half of
* Sb is the plain device: a low-threshold one leaks into the gate at 85 C while
* cs sits at VDD, and the stage then fires early.
XM5  cs   gate     VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={n_unit} m={n_unit}
XSb1 gate az_gate  cs  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XSb2 gate azb_gate cs  VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}

* load: the VB_CS diode's shape, 2 uA, under a cascode that holds its drain
* near 0.3 V in both states of the stage
XM6 sink VBCH VSS  VSS sky130_fd_pr__nfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={n_unit} m={n_unit}
XMC cs   hold sink VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={n_unit} m={n_unit}

* Dummy leg: once M5 turns off, MD takes over the current of M6 from VDD and
* holds cs above the cascode's knee, so the supply current does not step at
* the flip. W/L is 8 times that of MC for that margin.
XMD VDD  hold cs   VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={n_unit} m={n_unit}

* Gate level of MC and MD, sampled from the preamplifier output (0.9 V) during
* auto-zero. MD's kick at the flip lands on this local node, never on VBCH.
* The switch is a lone NMOS because a PMOS leaks into it once the output rises.
XSc hold az_gate out VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XCh hold VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult={n_unit} m={n_unit}

* ---------------------------------------------------------------------------
* output, held low during auto-zero
* ---------------------------------------------------------------------------
* long gates keep their 85 C leakage out of the flip's current step
XNo1 pn   az_gate VDD VDD sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={n_unit} m={n_unit}
XNo2 CMPO cs      pn  VDD sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={n_unit} m={n_unit}
XNo3 CMPO cs      VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
XNo4 CMPO az_gate VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={n_unit} m={n_unit}
.ends col_cmp
