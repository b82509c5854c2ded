* ---------------------------------------------------------------------------
* col_cmp.spice: auto-zeroed column comparator
* ---------------------------------------------------------------------------
.subckt col_cmp X VREFH VBTH VBCH AZ AZB CMPO VDD VSS mult=1

* ---------------------------------------------------------------------------
* switch drivers
* ---------------------------------------------------------------------------
* AZ and AZB each pass two inverters, so both gate phases see the same delay
XIa1  azb1 AZ   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={mult} m={mult}
XIa2  azb1 AZ   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XIa3  az   azb1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={mult} m={mult}
XIa4  az   azb1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XIb1  az1  AZB  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={mult} m={mult}
XIb2  az1  AZB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XIb3  azb  az1  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult={mult} m={mult}
XIb4  azb  az1  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* preamplifier
* ---------------------------------------------------------------------------
* input pair: W*L = 20 um2 for flicker, W/L = 125 for gm near 60 uS at 2.5 uA
XM1 out  X     tail VSS sky130_fd_pr__nfet_01v8     W=50 L=0.4 ad=14.5 as=14.5 pd=100.58 ps=100.58 mult={mult} m={mult}
XM2 mir  VREFH tail VSS sky130_fd_pr__nfet_01v8     W=50 L=0.4 ad=14.5 as=14.5 pd=100.58 ps=100.58 mult={mult} m={mult}
* Load in strong inversion, gm3/gm1 about 0.25. The plain pfet needs 1.25 V
* at 2.5 uA at -20 C, which would push the pair out of saturation at 1.62 V,
* so the low-threshold pfet is used.
XM3 mir  mir   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=2  L=2   ad=0.58 as=0.58 pd=4.58   ps=4.58   mult={mult} m={mult}
XM4 out  mir   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=2  L=2   ad=0.58 as=0.58 pd=4.58   ps=4.58   mult={mult} m={mult}
* tail: the bias diode's shape, 5 uA
XM0 tail VBTH  VSS  VSS sky130_fd_pr__nfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58   ps=8.58   mult={mult} m={mult}

* auto-zero switch: minimum gate, low threshold to conduct at 0.9 V from 1.62 V
XSa1 out az  X VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XSa2 out azb X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* gain stage
* ---------------------------------------------------------------------------
* coupling cap: 50 fF against about 20 fF of M5's gate
XCc gate out sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult={mult} m={mult}

* During auto-zero Sb ties M5 as a diode, so M5 settles at exactly the current
* of M6 and the stage leaves auto-zero at its own trip point. The PMOS half of
* Sb is the plain device: a low-threshold one leaks into the gate at 85 C while
* cs sits at VDD, and the stage then fires early.
XM5  cs   gate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XSb1 gate az   cs  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XSb2 gate azb  cs  VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}

* load: the bias diode's shape, 2 uA, under a cascode that holds its drain
* near 0.3 V in both states of the stage
XM6 sink VBCH VSS  VSS sky130_fd_pr__nfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XMC cs   hold sink VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={mult} m={mult}

* Dummy leg: once M5 turns off, MD takes over the current of M6 from VDD and
* holds cs above the cascode's knee, so the supply current does not step at
* the flip. W/L is 8 times that of MC for that margin.
XMD VDD  hold cs   VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={mult} m={mult}

* Gate level of MC and MD, sampled from the preamplifier output (0.9 V) during
* auto-zero. MD's kick at the flip lands on this local node, never on VBCH.
* The switch is a lone NMOS because a PMOS leaks into it once the output rises.
XSc hold az  out VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XCh hold VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult={mult} m={mult}

* ---------------------------------------------------------------------------
* output, held low during auto-zero
* ---------------------------------------------------------------------------
* long gates keep their 85 C leakage out of the flip's current step
XNo1 pn   az VDD VDD sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XNo2 CMPO cs pn  VDD sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={mult} m={mult}
XNo3 CMPO cs VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
XNo4 CMPO az VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult={mult} m={mult}
.ends col_cmp
