cmp_tran: one column's comparator path over a row
* ---------------------------------------------------------------------------
* cmp_tran.sp: comparator delay, supply, offset and control lines
* ---------------------------------------------------------------------------
.include ../analog/col_cds.spice
.include ../analog/col_sbias.spice
.include ../analog/col_cmp.spice
.include lib/line.spice

.param tcount = 6.25n
.param tedge  = 1n
.param slope  = 160k
.param vsig   = 1.0
.param vin    = 0.2
.param vrs    = 1.2
.param vrs_az = {vrs - 0.016}
.param tstart = 1u
.param trrst  = {tstart+680*tcount}

* ---------------------------------------------------------------------------
* supplies, bench biases
* ---------------------------------------------------------------------------
vbench bench 0 {vdd}
vlogic vlog  0 {vdd}
vcmp   vddc  0 {vdd}
vsbias vdds  0 {vdd}
itail bench vb_tail 5u
XDt vb_tail vb_tail 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ics   bench vb_cs 2u
XDc vb_cs vb_cs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref0 vref0 0 0.9
rref  vref0 vref 1k

* ---------------------------------------------------------------------------
* row controls from the sequencer counts
* ---------------------------------------------------------------------------
* The row under test starts at tstart. Before it, the tail of the previous
* row's sample (off at 0.7 us, auto-zero off at 0.8 us) sets the held biases.
.param t48  = {tstart+48*tcount}
.param t488 = {tstart+488*tcount}
.param t504 = {tstart+504*tcount}
.param t505 = {tstart+505*tcount}
.param t512 = {tstart+512*tcount}
vsmp_l  smp_l  0 pwl(0 {vdd} 0.7u {vdd} {0.7u+tedge} 0 {t48} 0 {t48+tedge} {vdd} {t488} {vdd} {t488+tedge} 0)
vsmpb_l smpb_l 0 pwl(0 0 0.7u 0 {0.7u+tedge} {vdd} {t48} {vdd} {t48+tedge} 0 {t488} 0 {t488+tedge} {vdd})
vaz_l   az_l   0 pwl(0 {vdd} 0.8u {vdd} {0.8u+tedge} 0 {t48} 0 {t48+tedge} {vdd} {t504} {vdd} {t504+tedge} 0)
vazb_l  azb_l  0 pwl(0 0 0.8u 0 {0.8u+tedge} {vdd} {t48} {vdd} {t48+tedge} 0 {t504} 0 {t504+tedge} {vdd})
Xdsmp  smp_l  0 0 vlog vlog smp  sky130_fd_sc_hd__buf_2
Xdsmpb smpb_l 0 0 vlog vlog smpb sky130_fd_sc_hd__buf_2
Xdaz   az_l   0 0 vlog vlog az   sky130_fd_sc_hd__buf_2
Xdazb  azb_l  0 0 vlog vlog azb  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* column: pixel level through the panel line, reset step at count 512
* ---------------------------------------------------------------------------
vpix  far0 0 pwl(0 {vsig+vin} {tstart} {vsig+vin} {tstart+20n} 0.2 {t48} 0.2 {t48+20n} {vsig}
+                {t512} {vsig} {t512+100n} {vsig+vin})
rpix  far0 far 2k
Xline far col_chip column_line
Xbump col_chip col bump

* ---------------------------------------------------------------------------
* ramp: VRS_AZ, pedestal at count 505, 160 mV/us from count 680
* ---------------------------------------------------------------------------
vramp ramp0 0 pwl(0 {vrs_az} {t505} {vrs_az} {t505+tedge} {vrs}
+                 {trrst} {vrs} {trrst+(vrs-0.15)/slope} 0.15 12u 0.15)
rramp ramp0 ramp 1k

* ---------------------------------------------------------------------------
* column under test, bank wiring on X and COL, latch input as its load
* ---------------------------------------------------------------------------
Xcds col ramp x col_cds
Xsb  vb_tail vb_cs vref smp smpb vbth vbch vrefh vdds 0 col_sbias
Xcmp x vrefh vbth vbch az azb cmpo vddc 0 col_cmp
Cwx   x   0 2f
Cwcol col 0 15f
XLp latb cmpo bench bench sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn latb cmpo 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* ---------------------------------------------------------------------------
* control lines through 50 kohm
* ---------------------------------------------------------------------------
* A second column, on its own, has AZ and SMP driven through 50 kohm from a
* logic edge: a block whose driver feeds back onto its input port holds the
* line. The complements come straight from their cells.
.param tfall = 0.5u
.param trise = 1.5u
vweak_l  weak_l  0 pwl(0 {vdd} {tfall} {vdd} {tfall+tedge} 0 {trise} 0 {trise+tedge} {vdd})
vweakb_l weakb_l 0 pwl(0 0 {tfall} 0 {tfall+tedge} {vdd} {trise} {vdd} {trise+tedge} 0)
Xdweak   weak_l  0 0 vlog vlog weak   sky130_fd_sc_hd__buf_2
Xdweakb  weakb_l 0 0 vlog vlog weakb  sky130_fd_sc_hd__buf_2
Raz_w    weak az_w  50k
Rsmp_w   weak smp_w 50k
Xcds_w   col_w ramp_w x_w col_cds
Xsb_w    vb_tail vb_cs vref smp_w weakb vbth_w vbch_w vrefh_w bench 0 col_sbias
Xcmp_w   x_w vrefh_w vbth_w vbch_w az_w weakb cmpo_w bench 0 col_cmp
vcol_w   col_w  0 1.0
vramp_w  ramp_w 0 1.2

.control
set num_threads=1
save v(x) v(col) v(ramp) v(cmpo) i(vcmp) i(vsbias) v(az_w) v(smp_w) v(vlog)
tran 0.5n 11.8u 0 2n

* ---------------------------------------------------------------------------
* crossing, delay and injection (tstart = 1 us, 160 mV/us)
* ---------------------------------------------------------------------------
* AZ opens at 4.15 us. The ideal crossing is where RAMP and COL have moved
* back by equal and opposite amounts from their levels at that instant, so
* that X is again at the level the auto-zero left. X is read for the
* switch's charge 5 ns after AZ opens, before the pedestal at 4.156 us.
meas tran col_az  find v(col)  at=4.149e-6
meas tran ramp_az find v(ramp) at=4.149e-6
meas tran x_az    find v(x)    at=4.149e-6
meas tran x_hold  find v(x)    at=4.155e-6
let sum_move = v(ramp) - ramp_az + v(col) - col_az
meas tran t_ideal when sum_move=0 fall=last
meas tran t_cmpo  when v(cmpo)=0.9 rise=last

* Cr/C_X from the X slope against the ramp slope 0.8 to 0.3 us before the
* crossing. Cs and Cr are the same MIM unit, so C_X/Cs = C_X/Cr.
let tk1 = t_ideal - 800n
let tk2 = t_ideal - 300n
meas tran x1 find v(x)    at=$&tk1
meas tran x2 find v(x)    at=$&tk2
meas tran r1 find v(ramp) at=$&tk1
meas tran r2 find v(ramp) at=$&tk2
let kx = (x2 - x1)/(r2 - r1)
let cx_over_cs = 1/kx
let offset_mv = 1e3*(x_hold - x_az)/kx
let cmp_delay_ns = 1e9*(t_cmpo - t_ideal) - offset_mv/0.16

* ---------------------------------------------------------------------------
* supply over the row, and across the flip
* ---------------------------------------------------------------------------
meas tran icmp_row avg i(vcmp)   from=1e-6 to=11.8e-6
meas tran isb_row  avg i(vsbias) from=1e-6 to=11.8e-6
let supply_ua = -1e6*(icmp_row + isb_row)
let tb1 = t_cmpo - 1000n
let tb2 = t_cmpo - 600n
let ta1 = t_cmpo + 300n
let ta2 = t_cmpo + 500n
meas tran ibefore avg i(vcmp) from=$&tb1 to=$&tb2
meas tran iafter  avg i(vcmp) from=$&ta1 to=$&ta2
let cs_current_step_ua = -1e6*(iafter - ibefore)
print cmp_delay_ns supply_ua cs_current_step_ua offset_mv cx_over_cs

* ---------------------------------------------------------------------------
* control lines 200 ns after each edge of the weak drive (0.5 and 1.5 us)
* ---------------------------------------------------------------------------
meas tran rail     find v(vlog)  at=0.7u
meas tran az_low   find v(az_w)  at=0.7u
meas tran az_high  find v(az_w)  at=1.7u
meas tran smp_low  find v(smp_w) at=0.7u
meas tran smp_high find v(smp_w) at=1.7u
let az_stuck  = (az_low gt 0.1*rail) | (az_high lt 0.9*rail)
let smp_stuck = (smp_low gt 0.1*rail) | (smp_high lt 0.9*rail)
let lines_latched = az_stuck + smp_stuck
print lines_latched
.endc
.end
