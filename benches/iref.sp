iref: reference pin over temperature, levels, supply and start-up
* ---------------------------------------------------------------------------
* iref.sp: IREF pin drift, levels, supply current and start-up
* ---------------------------------------------------------------------------
.include ../analog/bias_gen.spice
.include ../analog/col_sink.spice
.include ../analog/col_sbias.spice
.include lib/supply.spice

* ---------------------------------------------------------------------------
* Block at the corner supply
* ---------------------------------------------------------------------------
Vdd     vdd_board 0 {vdd}
Xfeed   vdd_board vdd board_feed
Vlog    vlog 0 {vdd}

* board source; the pin adds at most 5 pF (pad, ESD and bond wire)
Xiref   iref 0 board_iref
Cpin    iref 0 5p

* trim code 16 from tie cells
Xtie_hi 0 0 vlog vlog trim4 tie_lo_unused sky130_fd_sc_hd__conb_1
Xtie_lo 0 0 vlog vlog tie_hi_unused trim_lo sky130_fd_sc_hd__conb_1

* ramp generator virtual ground
Vramp   iramp 0 1.2

Xbias   iref trim4 trim_lo trim_lo trim_lo trim_lo vbn vcas vb_tail vb_cs vref vrs vrs_az vb_op iramp vdd 0 bias_gen

* ---------------------------------------------------------------------------
* Start-up copy with the loads of the 256-column bank
* ---------------------------------------------------------------------------
* Analog and logic supplies ramp from 0 V in 2 us with the board source
* already on. SMP is held high, so every hold capacitor loads its line.
Vdd_su   vdd_su_board 0 pwl(0 0 2u {vdd})
Xfeed_su vdd_su_board vdd_su board_feed
Vlog_su  vlog_su 0 pwl(0 0 2u {vdd})
Xiref_su iref_su 0 board_iref
Cpin_su  iref_su 0 5p
Xtie_su  0 0 vlog_su vlog_su trim4_su trim_lo_su sky130_fd_sc_hd__conb_1
Vramp_su iramp_su 0 1.2

Xbias_su iref_su trim4_su trim_lo_su trim_lo_su trim_lo_su trim_lo_su vbn_su vcas_su tail_su cs_su vref_su vrs_su vrs_az_su op_su iramp_su vdd_su 0 bias_gen

* bias lines across the bank (wire estimate) and the columns
Rw_vbn   vbn_su  vbn_far  500
Rw_vcas  vcas_su vcas_far 500
Rw_tail  tail_su tail_far 500
Rw_cs    cs_su   cs_far   500
Rw_vref  vref_su vref_far 500
Cw_vbn   vbn_far  0 2p
Cw_vcas  vcas_far 0 2p
Cw_tail  tail_far 0 2p
Cw_cs    cs_far   0 2p
Cw_vref  vref_far 0 2p
Vcolumns col_bank 0 1.0
Xsinks   col_bank vbn_far vcas_far trim_lo_su trim4_su vlog_su 0 col_sink mult=256
Xsbias   tail_far cs_far vref_far smp smpb vbth vbch vrefh vdd_su 0 col_sbias mult=256
Xdrv_smp  vlog_su 0 0 vlog_su vlog_su smp  sky130_fd_sc_hd__buf_8
Xdrv_smpb 0       0 0 vlog_su vlog_su smpb sky130_fd_sc_hd__buf_8
Cop_su   op_su     0 0.2p
Cvrs_su  vrs_su    0 0.5p
Cvrsa_su vrs_az_su 0 0.5p

.control
set num_threads=1
save v(iref) v(vref) v(vrs) v(vrs_az) v(vb_tail) v(vb_cs) v(vbn) v(vdd_board) i(vdd) i(vramp)
+ i(vramp_su) v(vrefh) v(vbth) v(vbch) v(vbn_far) v(vrs_su)

* ---------------------------------------------------------------------------
* Levels and supply at the corner
* ---------------------------------------------------------------------------
op
let supply_ua = -i(vdd)*1e6
let iramp_ua = i(vramp)*1e6
let vref_mv = v(vref)*1e3
let vrs_mv = v(vrs)*1e3
let ped_step_mv = (v(vrs)-v(vrs_az))*1e3
print supply_ua iramp_ua vref_mv vrs_mv ped_step_mv
set base = $curplot
let vcorner = v(vdd_board)

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* Time from the start of the supply ramp until each output stays within 1 %
* of its settled level, seen at the columns' hold capacitors, so that an
* overshoot counts until it has decayed.
let level = i(vramp)
set iramp_level = "$&level"
let level = v(vref)
set vref_level = "$&level"
let level = v(vb_tail)
set tail_level = "$&level"
let level = v(vb_cs)
set cs_level = "$&level"
let level = v(vbn)
set vbn_level = "$&level"
let level = v(vrs)
set vrs_level = "$&level"
tran 10n 20u
let iramp_err = abs(i(vramp_su)/$iramp_level - 1)
let vref_err  = abs(v(vrefh)/$vref_level - 1)
let tail_err  = abs(v(vbth)/$tail_level - 1)
let cs_err    = abs(v(vbch)/$cs_level - 1)
let vbn_err   = abs(v(vbn_far)/$vbn_level - 1)
let vrs_err   = abs(v(vrs_su)/$vrs_level - 1)
meas tran startup_iramp_s when iramp_err=0.01 fall=last
meas tran startup_vref_s  when vref_err=0.01 fall=last
meas tran startup_tail_s  when tail_err=0.01 fall=last
meas tran startup_cs_s    when cs_err=0.01 fall=last
meas tran startup_vbn_s   when vbn_err=0.01 fall=last
meas tran startup_vrs_s   when vrs_err=0.01 fall=last
set point = $curplot
setplot $base
let startup_iramp_us = {$point}.startup_iramp_s*1e6
let startup_vref_us  = {$point}.startup_vref_s*1e6
let startup_tail_us  = {$point}.startup_tail_s*1e6
let startup_cs_us    = {$point}.startup_cs_s*1e6
let startup_vbn_us   = {$point}.startup_vbn_s*1e6
let startup_vrs_us   = {$point}.startup_vrs_s*1e6
let startup_us = max(max(max(startup_iramp_us, startup_vref_us), max(startup_tail_us, startup_cs_us)), max(startup_vbn_us, startup_vrs_us))
print startup_iramp_us startup_vref_us startup_tail_us startup_cs_us startup_vbn_us startup_vrs_us startup_us

* ---------------------------------------------------------------------------
* Ramp current against the trim point (27 C, 1.8 V) at this process
* ---------------------------------------------------------------------------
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

* ---------------------------------------------------------------------------
* Pin and VRS over the temperature range
* ---------------------------------------------------------------------------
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
