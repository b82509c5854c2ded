ramp_stb: ramp amplifier loop gain in reset and while ramping
* ---------------------------------------------------------------------------
* ramp_stb.sp: loop gain of ramp_gen with the 256-column load
* ---------------------------------------------------------------------------
.include ../analog/bias_gen.spice
.include ../analog/ramp_gen.spice
.include lib/supply.spice
.include lib/ramp_bias.spice

* The loop closes inside the cell. Its test point Rtest, a metal link from
* IRAMP to the inverting gate, is opened in .control; Vprobe bridges it
* (voltage injection) and Iprobe drives its gate end (current injection).

Vdd   vdd 0 {vdd}

* static controls and trim code 16 from a tie cell
Xtie  0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* ---------------------------------------------------------------------------
* 1: reset, comparators in auto-zero (X held, 51 pF of Cr)
* ---------------------------------------------------------------------------
Xbias1  hi lo lo lo lo vrs1 vrsaz1 vbop1 iramp1 vdd ramp_bias
Xdut1   iramp1 vrs1 vrsaz1 hi lo hi vbop1 ramp1 vdd 0 ramp_gen
Xload1  ramp1 ramp_load rx=1
Vprobe1 xdut1.inm_gate iramp1 dc 0 ac 1
Iprobe1 0 xdut1.inm_gate dc 0 ac 0

* ---------------------------------------------------------------------------
* 2: reset, X floating after auto-zero
* ---------------------------------------------------------------------------
Xbias2  hi lo lo lo lo vrs2 vrsaz2 vbop2 iramp2 vdd ramp_bias
Xdut2   iramp2 vrs2 vrsaz2 hi lo hi vbop2 ramp2 vdd 0 ramp_gen
Xload2  ramp2 ramp_load rx=1e12
Vprobe2 xdut2.inm_gate iramp2 dc 0 ac 1
Iprobe2 0 xdut2.inm_gate dc 0 ac 0

* ---------------------------------------------------------------------------
* 3-5: ramping at the top, middle and bottom of the span
* ---------------------------------------------------------------------------
* C_int has no DC path, so a 10 kH choke with a level shift from IRAMP to
* RAMP sets the operating point. It resonates with C_int near 360 Hz and is
* open around the unity-gain frequency; the DC gain is read at 0.1 Hz.
Xbias3  hi lo lo lo lo vrs3 vrsaz3 vbop3 iramp3 vdd ramp_bias
Xdut3   iramp3 vrs3 vrsaz3 lo hi hi vbop3 ramp3 vdd 0 ramp_gen
Xload3  ramp3 ramp_load rx=1e12
Lfb3    iramp3 shift3 10k
Vsh3    shift3 ramp3 0.05
Vprobe3 xdut3.inm_gate iramp3 dc 0 ac 1
Iprobe3 0 xdut3.inm_gate dc 0 ac 0

Xbias4  hi lo lo lo lo vrs4 vrsaz4 vbop4 iramp4 vdd ramp_bias
Xdut4   iramp4 vrs4 vrsaz4 lo hi hi vbop4 ramp4 vdd 0 ramp_gen
Xload4  ramp4 ramp_load rx=1e12
Lfb4    iramp4 shift4 10k
Vsh4    shift4 ramp4 0.525
Vprobe4 xdut4.inm_gate iramp4 dc 0 ac 1
Iprobe4 0 xdut4.inm_gate dc 0 ac 0

Xbias5  hi lo lo lo lo vrs5 vrsaz5 vbop5 iramp5 vdd ramp_bias
Xdut5   iramp5 vrs5 vrsaz5 lo hi hi vbop5 ramp5 vdd 0 ramp_gen
Xload5  ramp5 ramp_load rx=1e12
Lfb5    iramp5 shift5 10k
Vsh5    shift5 ramp5 1.05
Vprobe5 xdut5.inm_gate iramp5 dc 0 ac 1
Iprobe5 0 xdut5.inm_gate dc 0 ac 0

* ---------------------------------------------------------------------------
* 6: probe check, a known loop of 900/((1 + s/p1)(1 + s/p2))
* ---------------------------------------------------------------------------
* p1 = 1 kHz and p2 = 1 MHz, with 10 kohm of source and 90 kohm of load at
* the break, so the probe has to account for loading
Echk1   chk1 0 xchk 0 -1000
Rchk1   chk1 chk2 1k
Cchk1   chk2 0 159.155n
Echk2   chk3 0 chk2 0 1
Rchk2   chk3 chk4 1k
Cchk2   chk4 0 159.155p
Echk3   chk5 0 chk4 0 1
Rchks   chk5 iramp6 10k
Rchkl   xchk 0 90k
Vprobe6 xchk iramp6 dc 0 ac 1
Iprobe6 0 xchk dc 0 ac 0

.control
set num_threads=1

* open the five test points
let rtest_closed = @r.xdut1.rtest[resistance]
print rtest_closed
foreach k 1 2 3 4 5
  alter @r.xdut{$k}.rtest[resistance] = 1e15
end
let rtest_open = @r.xdut1.rtest[resistance]
foreach k 2 3 4 5
  let rtest = @r.xdut{$k}.rtest[resistance]
  if rtest < rtest_open
    let rtest_open = rtest
  end
end

* voltage injection, then current injection (Middlebrook, Tian); with 1 V
* across the probe the gate side sits at v(iramp) + 1
save v(iramp1) v(iramp2) v(iramp3) v(iramp4) v(iramp5) v(iramp6)
save i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6)
save v(ramp1) v(ramp3) v(ramp4) v(ramp5)
op
ac dec 40 0.1 1e9
foreach k 1 2 3 4 5 6
  alter vprobe$k acmag=0
  alter iprobe$k acmag=1
end
ac dec 40 0.1 1e9

foreach k 1 2 3 4 5 6
  let tv$k = -ac1.v(iramp$k) / (ac1.v(iramp$k) + 1)
  let ti$k = i(vprobe$k) / (1 - i(vprobe$k))
  let t$k = (tv$k*ti$k - 1) / (tv$k + ti$k + 2)
  let tmag$k = mag(t$k)
  let tph$k = 180/pi*cph(t$k)
  meas ac ugf$k when tmag$k=1 fall=last
  meas ac ph$k find tph$k at=ugf$k
  let pm$k = 180 + ph$k
  let tlow = tmag$k
  let gain$k = 20*log10(tlow[0])
end

* known answer of the check loop
let p1 = 2*pi*1e3
let p2 = 2*pi*1e6
let qa = 1/(p1^2*p2^2)
let qb = 1/p1^2 + 1/p2^2
let qc = 1 - 900^2
let wu = sqrt((-qb + sqrt(qb^2 - 4*qa*qc))/(2*qa))
let pm_check = 180 - 180/pi*(atan(wu/p1) + atan(wu/p2))
let probe_error_deg = pm6 - pm_check

* worst case of each group
let pm_reset_deg = pm1
let ugf_reset_mhz = 1e-6*ugf1
if pm2 < pm_reset_deg
  let pm_reset_deg = pm2
  let ugf_reset_mhz = 1e-6*ugf2
end
let pm_ramp_deg = pm3
let ugf_ramp_mhz = 1e-6*ugf3
let dc_gain_db = gain3
foreach k 4 5
  if pm$k < pm_ramp_deg
    let pm_ramp_deg = pm$k
    let ugf_ramp_mhz = 1e-6*ugf$k
  end
  if gain$k < dc_gain_db
    let dc_gain_db = gain$k
  end
end
let phase_margin_deg = pm_reset_deg
if pm_ramp_deg < phase_margin_deg
  let phase_margin_deg = pm_ramp_deg
end

* A probe that misses its known answer, or a test point that did not open,
* voids the margin.
if abs(probe_error_deg) > 0.5
  let phase_margin_deg = 0
end
if rtest_open < 1e12
  let phase_margin_deg = 0
end

let pm_reset_held_deg = pm1
let pm_reset_float_deg = pm2
let pm_ramp_top_deg = pm3
let pm_ramp_mid_deg = pm4
let pm_ramp_bottom_deg = pm5
let reset_gain_db = gain1
let ramp_top_gain_db = gain3
let ramp_mid_gain_db = gain4
let ramp_bottom_gain_db = gain5
let reset_level_v = op1.v(ramp1)
let ramp_top_v = op1.v(ramp3)
let ramp_mid_v = op1.v(ramp4)
let ramp_bottom_v = op1.v(ramp5)
print pm_reset_held_deg pm_reset_float_deg pm_ramp_top_deg pm_ramp_mid_deg pm_ramp_bottom_deg
print reset_gain_db ramp_top_gain_db ramp_mid_gain_db ramp_bottom_gain_db
print reset_level_v ramp_top_v ramp_mid_v ramp_bottom_v probe_error_deg
print phase_margin_deg pm_reset_deg pm_ramp_deg ugf_reset_mhz ugf_ramp_mhz dc_gain_db
.endc
.end
