droop: held comparator biases over one conversion
* ---------------------------------------------------------------------------
* droop.sp: hold-cap droop and injection of col_sbias
* ---------------------------------------------------------------------------
.include ../analog/col_cds.spice
.include ../analog/col_sbias.spice
.include ../analog/col_cmp.spice

.param tedge = 1n
.param ton   = 0.1u
.param toff  = 3.0u
.param taz   = 3.1u

* ---------------------------------------------------------------------------
* supplies, bench biases
* ---------------------------------------------------------------------------
vbench bench 0 {vdd}
itail bench vb_tail 5u
XDt vb_tail vb_tail 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ics   bench vb_cs 2u
XDc vb_cs vb_cs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref0 vref0 0 0.9
rref  vref0 vref 1k

* ---------------------------------------------------------------------------
* sample for 2.9 us, auto-zero off 0.1 us later, then hold
* ---------------------------------------------------------------------------
vlogic  vlog   0 {vdd}
vsmp_l  smp_l  0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
vsmpb_l smpb_l 0 pwl(0 {vdd} {ton} {vdd} {ton+tedge} 0 {toff} 0 {toff+tedge} {vdd})
vaz_l   az_l   0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {taz} {vdd} {taz+tedge} 0)
vazb_l  azb_l  0 pwl(0 {vdd} {ton} {vdd} {ton+tedge} 0 {taz} 0 {taz+tedge} {vdd})
Xdsmp   smp_l  0 0 vlog vlog smp  sky130_fd_sc_hd__buf_2
Xdsmpb  smpb_l 0 0 vlog vlog smpb sky130_fd_sc_hd__buf_2
Xdaz    az_l   0 0 vlog vlog az   sky130_fd_sc_hd__buf_2
Xdazb   azb_l  0 0 vlog vlog azb  sky130_fd_sc_hd__buf_2
vcol  col0  0 1.0
rcol  col0  col 5.9k
ccol  col   0 33.8p
vramp ramp0 0 1.184
rramp ramp0 ramp 1k

Xcds col ramp x col_cds
Xsb  vb_tail vb_cs vref smp smpb vbth vbch vrefh bench 0 col_sbias
Xcmp x vrefh vbth vbch az azb cmpo bench 0 col_cmp
Cwx  x 0 2f
XLp latb cmpo bench bench sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn latb cmpo 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

.control
set num_threads=1
save v(vrefh) v(vbth) v(vbch) v(x)
tran 1n 10.9u 0 5n

* start 50 ns after SMP falls, end 7.75 us later
meas tran vrefh_before find v(vrefh) at=2.99e-6
meas tran vrefh_start  find v(vrefh) at=3.05e-6
meas tran vrefh_end    find v(vrefh) at=10.8e-6
meas tran vbth_start   find v(vbth)  at=3.05e-6
meas tran vbth_end     find v(vbth)  at=10.8e-6
meas tran vbch_start   find v(vbch)  at=3.05e-6
meas tran vbch_end     find v(vbch)  at=10.8e-6
let vrefh_droop_mv     = 1e3*abs(vrefh_end - vrefh_start)
let vbth_droop_mv      = 1e3*abs(vbth_end - vbth_start)
let vbch_droop_mv      = 1e3*abs(vbch_end - vbch_start)
let vrefh_injection_mv = 1e3*(vrefh_start - vrefh_before)
print vrefh_droop_mv vbth_droop_mv vbch_droop_mv vrefh_injection_mv
.endc
.end
