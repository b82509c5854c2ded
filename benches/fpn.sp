fpn: offset between two columns at 64 mV on one ramp
* ---------------------------------------------------------------------------
* fpn.sp: column fixed-pattern offset, one mismatch sample
* ---------------------------------------------------------------------------
.include ../analog/col_cds.spice
.include ../analog/col_sbias.spice
.include ../analog/col_cmp.spice
.include lib/line.spice

.param tcount = 6.25n
.param tedge  = 1n
.param slope  = 160k
.param vsig   = 1.0
.param vin    = 0.064
.param vrs    = 1.2
.param vrs_az = {vrs - 0.016}
.param tstart = 1u
.param trrst  = {tstart+680*tcount}

* ---------------------------------------------------------------------------
* supplies, shared bench biases
* ---------------------------------------------------------------------------
* Both columns sample the same bias nets, so a bias error common to them
* drops out of the difference.
vlogic vlog 0 {vdd}
vcmp   vddc 0 {vdd}
itail vddc vb_tail 5u
XDt   vb_tail vb_tail 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ics   vddc vb_cs 2u
XDc   vb_cs vb_cs 0 0     sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref0 vref0 0 0.9
rref  vref0 vref 1k

* ---------------------------------------------------------------------------
* row controls, shared by both columns
* ---------------------------------------------------------------------------
* Before tstart the tail of the previous row (SMP off at 0.7 us, AZ off at
* 0.8 us) sets the held biases.
.param t48  = {tstart+48*tcount}
.param t488 = {tstart+488*tcount}
.param t504 = {tstart+504*tcount}
.param t505 = {tstart+505*tcount}
.param t512 = {tstart+512*tcount}
vsmp_l  smp_l  0 pwl(0 {vdd} 0.7u {vdd} {0.7u+tedge} 0 {t48} 0 {t48+tedge} {vdd} {t488} {vdd} {t488+tedge} 0)
vsmpb_l smpb_l 0 pwl(0 0 0.7u 0 {0.7u+tedge} {vdd} {t48} {vdd} {t48+tedge} 0 {t488} 0 {t488+tedge} {vdd})
vaz_l   az_l   0 pwl(0 {vdd} 0.8u {vdd} {0.8u+tedge} 0 {t48} 0 {t48+tedge} {vdd} {t504} {vdd} {t504+tedge} 0)
vazb_l  azb_l  0 pwl(0 0 0.8u 0 {0.8u+tedge} {vdd} {t48} {vdd} {t48+tedge} 0 {t504} 0 {t504+tedge} {vdd})
Xdsmp   smp_l  0 0 vlog vlog smp  sky130_fd_sc_hd__buf_2
Xdsmpb  smpb_l 0 0 vlog vlog smpb sky130_fd_sc_hd__buf_2
Xdaz    az_l   0 0 vlog vlog az   sky130_fd_sc_hd__buf_2
Xdazb   azb_l  0 0 vlog vlog azb  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* ramp: VRS_AZ, pedestal at count 505, 160 mV/us from count 680
* ---------------------------------------------------------------------------
* One bench source for both columns, through 1 kohm and the 14 mm ramp wire
vramp ramp0 0 pwl(0 {vrs_az} {t505} {vrs_az} {t505+tedge} {vrs}
+                 {trrst} {vrs} {trrst+(vrs-0.15)/slope} 0.15 8u 0.15)
rramp ramp0 ramp_far 1k
rwire ramp_far ramp 700
cwire ramp 0 2.8p

* ---------------------------------------------------------------------------
* pixel levels: signal during auto-zero, reset 64 mV higher from count 512
* ---------------------------------------------------------------------------
vpix  far0 0 pwl(0 {vsig+vin} {tstart} {vsig+vin} {tstart+20n} 0.2 {t48} 0.2 {t48+20n} {vsig}
+                {t512} {vsig} {t512+100n} {vsig+vin})

* ---------------------------------------------------------------------------
* columns A and B, each on its own panel line
* ---------------------------------------------------------------------------
rpix_a  far0 far_a 2k
Xline_a far_a chip_a column_line
Xbump_a chip_a col_a bump
Xcds_a  col_a ramp x_a col_cds
Xsb_a   vb_tail vb_cs vref smp smpb vbth_a vbch_a vrefh_a vddc 0 col_sbias
Xcmp_a  x_a vrefh_a vbth_a vbch_a az azb cmpo_a vddc 0 col_cmp
Cwx_a   x_a   0 2f
Cwcol_a col_a 0 15f
XLp_a   latb_a cmpo_a vlog vlog sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn_a   latb_a cmpo_a 0    0    sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

rpix_b  far0 far_b 2k
Xline_b far_b chip_b column_line
Xbump_b chip_b col_b bump
Xcds_b  col_b ramp x_b col_cds
Xsb_b   vb_tail vb_cs vref smp smpb vbth_b vbch_b vrefh_b vddc 0 col_sbias
Xcmp_b  x_b vrefh_b vbth_b vbch_b az azb cmpo_b vddc 0 col_cmp
Cwx_b   x_b   0 2f
Cwcol_b col_b 0 15f
XLp_b   latb_b cmpo_b vlog vlog sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn_b   latb_b cmpo_b 0    0    sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

.control
set num_threads=1
save v(ramp) v(col_a) v(col_b) v(cmpo_a) v(cmpo_b)
tran 0.5n 6.5u 0 2n

* ---------------------------------------------------------------------------
* crossings referred to the input
* ---------------------------------------------------------------------------
* AZ opens at 4.15 us. At each column's decision the ramp has fallen from its
* level at that instant by the input, ideally. The excess of the ramp's fall
* over the measured COL step is the column's offset at the input.
meas tran ramp_az find v(ramp)  at=4.149e-6
meas tran col_a_az find v(col_a) at=4.149e-6
meas tran col_b_az find v(col_b) at=4.149e-6
meas tran t_a when v(cmpo_a)=0.9 rise=last
meas tran t_b when v(cmpo_b)=0.9 rise=last
meas tran ramp_a  find v(ramp)  at=$&t_a
meas tran ramp_b find v(ramp)  at=$&t_b
meas tran col_a_t find v(col_a) at=$&t_a
meas tran col_b_t find v(col_b) at=$&t_b
let offset_a_mv = 1e3*((ramp_az - ramp_a) - (col_a_t - col_a_az))
let offset_b_mv = 1e3*((ramp_az - ramp_b) - (col_b_t - col_b_az))
let column_offset_mv = (offset_a_mv - offset_b_mv)/sqrt(2)
print offset_a_mv offset_b_mv column_offset_mv
.endc
.end
