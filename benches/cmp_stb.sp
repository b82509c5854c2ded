cmp_stb: comparator preamplifier in its auto-zero loop
* ---------------------------------------------------------------------------
* cmp_stb.sp: auto-zero loop gain, phase margin and UGF
* ---------------------------------------------------------------------------
* The loop closes inside col_cmp (output, switch, X, input gate), so no probe
* can be put in series with it. X is driven only through the switch, and the
* preamplifier's output current depends on X - VREFH alone while its common-mode
* transconductance is small, so the response H = v(X)/v(VREFH) of the follower
* gives the loop gain T = H/(1 - H).
.include ../analog/col_cds.spice
.include ../analog/col_sbias.spice
.include ../analog/col_cmp.spice

* ---------------------------------------------------------------------------
* supplies, bench biases, reference with the AC drive
* ---------------------------------------------------------------------------
vbench bench 0 {vdd}
vcmp   vddc  0 {vdd}
itail bench vb_tail 5u
XDt vb_tail vb_tail 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ics   bench vb_cs 2u
XDc vb_cs vb_cs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref0 vref0 0 dc 0.9 ac 1
rref  vref0 vref 1k

* ---------------------------------------------------------------------------
* auto-zero and sample both on, Cs and Cr to AC ground
* ---------------------------------------------------------------------------
vlogic vlog   0 {vdd}
vhigh  high_l 0 {vdd}
vlow   low_l  0 0
Xdsmp  high_l 0 0 vlog vlog smp  sky130_fd_sc_hd__buf_2
Xdsmpb low_l  0 0 vlog vlog smpb sky130_fd_sc_hd__buf_2
Xdaz   high_l 0 0 vlog vlog az   sky130_fd_sc_hd__buf_2
Xdazb  low_l  0 0 vlog vlog azb  sky130_fd_sc_hd__buf_2
vcol  col0  0 1.0
rcol  col0  col 5.9k
ccol  col   0 33.8p
vramp ramp0 0 1.184
rramp ramp0 ramp 1k

Xcds col ramp x col_cds
Xsb  vb_tail vb_cs vref smp smpb vbth vbch vrefh bench 0 col_sbias
Xcmp x vrefh vbth vbch az azb cmpo vddc 0 col_cmp
Cwx  x 0 2f
XLp latb cmpo bench bench sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn latb cmpo 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

.control
set num_threads=1
save all @m.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcmp.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
op
let gm1_us = 1e6*@m.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm3_over_gm1 = @m.xcmp.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let x_dc = v(x)
let vrefh_dc = v(vrefh)
print x_dc vrefh_dc gm1_us gm3_over_gm1

ac dec 40 10k 10g
let h = v(x)/v(vrefh)
let loop = h/(1 - h)
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_deg when loop_mag=1 fall=1
meas ac dc_gain find loop_mag at=10k
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180 + phase_at_ugf
let loop_gain_db = 20*log10(dc_gain)
print phase_margin_deg ugf_mhz loop_gain_db
.endc
.end
