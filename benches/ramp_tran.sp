ramp_tran: ramp generator over one row from the bias block
* ---------------------------------------------------------------------------
* ramp_tran.sp: reset, pedestal and falling ramp into the column load
* ---------------------------------------------------------------------------
.include ../analog/bias_gen.spice
.include ../analog/ramp_gen.spice
.include lib/supply.spice
.include lib/ramp_bias.spice

.param tcount = 6.25n
.param tped   = {505*tcount}
.param trrst  = {680*tcount}
.param tstop  = {1728*tcount + 50n}
.csparam tstop     = {tstop}
.csparam vdd_level = {vdd}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vavdd     avdd_board 0 {vdd}
Xfeed_a   avdd_board avdd board_feed
Xdecap    avdd 0 sky130_fd_pr__cap_mim_m3_1 W=500 L=500 mult=2 m=2
Vramp_sup avdd ramp_vdd 0
Vbias_sup avdd bias_vdd 0
Vdvdd     dvdd 0 {vdd}

* ---------------------------------------------------------------------------
* Row controls and trim code through logic buffers
* ---------------------------------------------------------------------------
* count 0 of the row at t = 0: PED rises at count 512, RRST falls at 680
Vped_l   ped_l   0 pwl(0 0 {tped} 0 {tped+0.1n} {vdd})
Vrrst_l  rrst_l  0 pwl(0 {vdd} {trrst} {vdd} {trrst+0.1n} 0)
Vrrstb_l rrstb_l 0 pwl(0 0 {trrst} 0 {trrst+0.1n} {vdd})
Xdped    ped_l   0 0 dvdd dvdd ped   sky130_fd_sc_hd__buf_2
Xdrrst   rrst_l  0 0 dvdd dvdd rrst  sky130_fd_sc_hd__buf_2
Xdrrstb  rrstb_l 0 0 dvdd dvdd rrstb sky130_fd_sc_hd__buf_2

* trim code 16 to start; .control sets the code for the second run
Vtrim4   trim4_l 0 {vdd}
Vtrim3   trim3_l 0 0
Vtrim2   trim2_l 0 0
Vtrim1   trim1_l 0 0
Vtrim0   trim0_l 0 0
Xdtrim4  trim4_l 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
Xdtrim3  trim3_l 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
Xdtrim2  trim2_l 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
Xdtrim1  trim1_l 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
Xdtrim0  trim0_l 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Bias block, ramp generator and the 256 columns
* ---------------------------------------------------------------------------
Xbias  trim4 trim3 trim2 trim1 trim0 vrs vrs_az vb_op iramp bias_vdd ramp_bias
Xdut   iramp vrs vrs_az rrst rrstb ped vb_op ramp ramp_vdd 0 ramp_gen

* X floats from auto-zero off (count 504) onwards
Xload  ramp ramp_load rx=1e12

.control
set num_threads=1
save v(ramp) i(vramp_sup) i(vbias_sup)

* Run 1 at trim code 16. Run 2 at the code whose step (1.3 % a code) brings
* run 1's slope nearest 160 mV/us, as the trim would at this corner.
foreach pass 1 2
  if $pass = 2
    let code = 16 + floor((160/$slope_1 - 1)/0.013 + 0.5)
    if code > 31
      let code = 31
    end
    if code < 0
      let code = 0
    end
    set trim_code = "$&code"
    let rest = code
    foreach bit 4 3 2 1 0
      let weight = 2^$bit
      let level = floor(rest/weight)
      let rest = rest - level*weight
      let level_v = level*vdd_level
      alter @vtrim{$bit}[dc] = $&level_v
    end
  end

  tran 1n $&tstop 0 2n
  linearize v(ramp) i(vramp_sup) i(vbias_sup)

  * samples every 1 ns: index = time in ns
  let t = time
  let v = v(ramp)

  * counted span, counts 704 to 1728, and its straight-line fit
  let ts = t[4400,10800]
  let vs = v[4400,10800]
  let fit = (mean(ts*vs) - mean(ts)*mean(vs)) / (mean(ts*ts) - mean(ts)^2)
  let line = mean(vs) + fit*(ts - mean(ts))
  let slope = -1e-3*fit
  let deviation = 1e3*maximum(abs(vs - line))
  let start = v[4249]
  let stop = v[10800]

  * supply currents while counting and in reset
  let ramp_ua = 1e6*mean(i(vramp_sup)[4400,10800])
  let reset_ua = 1e6*mean(i(vramp_sup)[3800,4240])
  let bias_ua = 1e6*mean(i(vbias_sup)[4400,10800])

  set slope_$pass = "$&slope"
  set deviation_$pass = "$&deviation"
  set start_$pass = "$&start"
  set stop_$pass = "$&stop"
  set ramp_ua_$pass = "$&ramp_ua"
  set reset_ua_$pass = "$&reset_ua"
  set bias_ua_$pass = "$&bias_ua"
end

let slope_mv_per_us = $slope_1
let start_v = $start_1
let end_v = $stop_1
let max_dev_mv = $deviation_1
let supply_ua = $ramp_ua_1
let reset_supply_ua = $reset_ua_1
let bias_supply_ua = $bias_ua_1
let ramp_bias_uw = vdd_level*(supply_ua + bias_supply_ua)
let trimmed_code = $trim_code
let trimmed_slope_mv_per_us = $slope_2
let trimmed_start_v = $start_2
let trimmed_end_v = $stop_2
let trimmed_max_dev_mv = $deviation_2
print slope_mv_per_us start_v end_v max_dev_mv supply_ua reset_supply_ua bias_supply_ua ramp_bias_uw
print trimmed_code trimmed_slope_mv_per_us trimmed_start_v trimmed_end_v trimmed_max_dev_mv
.endc
.end
