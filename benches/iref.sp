iref: reference input pin over temperature, levels and supply current
* ---------------------------------------------------------------------------
* iref.sp: IREF pin drift, VREF, VRS, pedestal and supply
* ---------------------------------------------------------------------------
.include ../analog/bias_gen.spice
.include lib/supply.spice

* supply
Vdd    vdd_board 0 {vdd}
Xfeed  vdd_board vdd board_feed

* board reference with the pin's own capacitance (5 pF at most)
Xiref  iref 0 board_iref
Cpin   iref 0 5p

* trim code 16 from tie cells
Vlog    vlog 0 {vdd}
Xtie_hi 0 0 vlog vlog trim4 tie_lo_unused sky130_fd_sc_hd__conb_1
Xtie_lo 0 0 vlog vlog tie_hi_unused trim_lo sky130_fd_sc_hd__conb_1

* ramp generator virtual ground
Vramp  iramp 0 1.2

Xbias  iref trim4 trim_lo trim_lo trim_lo trim_lo vbn vcas vb_tail vb_cs vref vrs vrs_az vb_op iramp vdd 0 bias_gen

* start-up copy: supply ramps from 0 V in 2 us with the board source already on,
* VREF loaded by the hold capacitors of eight columns
Vdd_su   vdd_su_board 0 pwl(0 0 2u {vdd})
Xfeed_su vdd_su_board vdd_su board_feed
Xiref_su iref_su 0 board_iref
Cpin_su  iref_su 0 5p
Xtie_su  0 0 vdd_su vdd_su trim4_su trim_lo_su sky130_fd_sc_hd__conb_1
Vramp_su iramp_su 0 1.2
Cvref_su vref_su 0 8p
Xbias_su iref_su trim4_su trim_lo_su trim_lo_su trim_lo_su trim_lo_su vbn_su vcas_su tail_su cs_su vref_su vrs_su vrs_az_su op_su iramp_su vdd_su 0 bias_gen

.control
set num_threads=1
save v(iref) v(vref) v(vrs) v(vrs_az) v(vdd_board) v(vbn) i(vdd) i(vramp) v(vref_su) i(vramp_su) v(vbn_su)

* levels and supply at the corner temperature
op
let supply_ua = -i(vdd)*1e6
let iramp_ua = i(vramp)*1e6
let vref_mv = v(vref)*1e3
let vrs_mv = v(vrs)*1e3
let ped_step_mv = (v(vrs)-v(vrs_az))*1e3
print supply_ua iramp_ua vref_mv vrs_mv ped_step_mv
set base = $curplot
let vcorner = v(vdd_board)

* start-up: time from the start of the supply ramp to 1 % of the final level
let iramp_target = iramp_ua*0.99e-6
let vref_target = vref_mv*0.99e-3
set iramp_target = "$&iramp_target"
set vref_target = "$&vref_target"
tran 10n 10u
meas tran startup_iramp_s when i(vramp_su)=$iramp_target rise=1
meas tran startup_vref_s when v(vref_su)=$vref_target rise=1
set point = $curplot
setplot $base
let startup_iramp_us = {$point}.startup_iramp_s*1e6
let startup_vref_us = {$point}.startup_vref_s*1e6
print startup_iramp_us startup_vref_us

* ramp current against the trim point (27 C, 1.8 V) at this process
alter vdd dc = 1.8
option temp=27
op
set point = $curplot
setplot $base
let iramp_trim_ua = {$point}.i(vramp)*1e6
destroy $point
setplot $base
let iramp_drift_pct = (iramp_ua/iramp_trim_ua - 1)*100
print iramp_trim_ua iramp_drift_pct
alter vdd dc = $&vcorner

* pin and VRS over the temperature range
dc temp -20 85 5
let pin_mv = v(iref)*1e3
let last = length(pin_mv)-1
let iref_pin_mv_cold = pin_mv[0]
let iref_pin_mv_hot = pin_mv[last]
let iref_pin_drift_mv = vecmax(pin_mv)-vecmin(pin_mv)
let vrs_drift_mv = (vecmax(v(vrs))-vecmin(v(vrs)))*1e3
print iref_pin_mv_cold iref_pin_mv_hot iref_pin_drift_mv vrs_drift_mv
.endc
.end
