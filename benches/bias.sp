bias: bias_gen branch currents against plan, supply and mirror headroom
* ---------------------------------------------------------------------------
* bias.sp: bias_gen branch currents, supply current and PMOS gate levels
* ---------------------------------------------------------------------------
.include ../analog/bias_gen.spice
.include ../analog/col_sink.spice
.include ../analog/col_sbias.spice
.include lib/supply.spice

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
* The column loads and the logic cells have their own supplies, so that
* i(vdd) is the bias block alone.
Vdd     vdd_board  0 {vdd}
Xfeed   vdd_board  vdd board_feed
Vcol    vcol_board 0 {vdd}
Xfeed_c vcol_board vdd_col board_feed
Vlog    vlog       0 {vdd}

* board source; the pin adds at most 5 pF (pad, ESD and bond wire)
Xiref   iref 0 board_iref
Cpin    iref 0 5p

* trim code 16 from tie cells
Xtie_hi 0 0 vlog vlog trim4   tie_lo_unused sky130_fd_sc_hd__conb_1
Xtie_lo 0 0 vlog vlog tie_hi_unused trim_lo sky130_fd_sc_hd__conb_1
Xtie_snk 0 0 vlog vlog snk tie_lo_snk sky130_fd_sc_hd__conb_1

Xbias iref trim4 trim_lo trim_lo trim_lo trim_lo vbn vcas vb_tail vb_cs vref vrs vrs_az vb_op iramp vdd 0 bias_gen

* ---------------------------------------------------------------------------
* Loads of the 256-column bank
* ---------------------------------------------------------------------------
* bias lines across the bank, 14 mm of metal 3 (wire estimate)
Rw_vbn  vbn     vbn_far  500
Rw_vcas vcas    vcas_far 500
Rw_tail vb_tail tail_far 500
Rw_cs   vb_cs   cs_far   500
Rw_vref vref    vref_far 500
Cw_vbn  vbn_far  0 2p
Cw_vcas vcas_far 0 2p
Cw_tail tail_far 0 2p
Cw_cs   cs_far   0 2p
Cw_vref vref_far 0 2p

* Sinks of 256 columns, their lines held at mid-window by the pixels, and
* the sampled biases of 256 columns. PRE and SMP come from the bank's line
* drivers; SMP is high from 0.3 us to 3.05 us of each 10.8 us row.
Vcolumns col_bank 0 1.0
Xsinks   col_bank vbn_far vcas_far pre snk vlog 0 col_sink mult=256
Xsbias   tail_far cs_far vref_far smp smpb vbth vbch vrefh vdd_col 0 col_sbias mult=256
Vsmp_l   smp_l  0 pulse(0 {vdd} 0.3u 1n 1n 2.75u 10.8u)
Vsmpb_l  smpb_l 0 pulse({vdd} 0 0.3u 1n 1n 2.75u 10.8u)
Xdrv_pre   0      0 0 vlog vlog pre  sky130_fd_sc_hd__buf_8
Xdrv_smp   smp_l  0 0 vlog vlog smp  sky130_fd_sc_hd__buf_8
Xdrv_smpb  smpb_l 0 0 vlog vlog smpb sky130_fd_sc_hd__buf_8

* hold capacitors empty, as after power-up
.ic v(vbth)=0 v(vbch)=0 v(vrefh)=0

* Ramp generator: IRAMP into its virtual ground, which sits 11 mV above VRS
* while ramping (set in the control section), VB_OP into its tail and sink
* mirrors, VRS and VRS_AZ into its reference switches.
Vvground iramp 0 1.2
Cop      vb_op  0 0.2p
Cvrs     vrs    0 0.5p
Cvrs_az  vrs_az 0 0.5p

.control
set num_threads=1
op
let vground = v(vrs) + 0.011
alter vvground dc = $&vground
op

* ---------------------------------------------------------------------------
* Branch currents against plan
* ---------------------------------------------------------------------------
* VRS is the whole leg (level device and divider), IRAMP is code 16.
let vbn_ua      = @m.xbias.xmvbn.msky130_fd_pr__nfet_01v8[id]*1e6
let vcas_ua     = @m.xbias.xmvcas.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let tail_ua     = @m.xbias.xmtail_servo.msky130_fd_pr__nfet_01v8[id]*1e6
let cs_ua       = @m.xbias.xmcs_servo.msky130_fd_pr__nfet_01v8[id]*1e6
let op_ua       = @m.xbias.xmop.msky130_fd_pr__nfet_01v8[id]*1e6
let vrs_leg_ua  = @m.xbias.xmplev.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let vref_ua     = @m.xbias.xmvref_servo.msky130_fd_pr__nfet_01v8[id]*1e6
let iramp_ua    = i(vvground)*1e6

let vbn_ratio      = vbn_ua/15
let vcas_ratio     = vcas_ua/3.75
let tail_ratio     = tail_ua/5
let cs_ratio       = cs_ua/2
let op_ratio       = op_ua/10
let vrs_leg_ratio  = vrs_leg_ua/6.5
let vref_ratio     = vref_ua/1
let iramp_ratio    = iramp_ua/3.2
print vbn_ua vcas_ua tail_ua cs_ua op_ua vrs_leg_ua vref_ua iramp_ua
print vbn_ratio vcas_ratio tail_ratio cs_ratio op_ratio vrs_leg_ratio vref_ratio iramp_ratio

let ratios = vector(8)
let ratios[0] = vbn_ratio
let ratios[1] = vcas_ratio
let ratios[2] = tail_ratio
let ratios[3] = cs_ratio
let ratios[4] = op_ratio
let ratios[5] = vrs_leg_ratio
let ratios[6] = vref_ratio
let ratios[7] = iramp_ratio
let max_ratio_error_pct = vecmax(abs(ratios - 1))*100
print max_ratio_error_pct

* line against the servo gate it follows
let tail_offset_mv = (v(vb_tail) - v(xbias.tail_rep))*1e3
let cs_offset_mv   = (v(vb_cs) - v(xbias.cs_rep))*1e3
let vref_offset_mv = (v(vref) - v(xbias.vref_rep))*1e3
print tail_offset_mv cs_offset_mv vref_offset_mv

* levels
let vbn_v     = v(vbn)
let vcas_v    = v(vcas)
let vb_tail_v = v(vb_tail)
let vb_cs_v   = v(vb_cs)
let vb_op_v   = v(vb_op)
let vref_v    = v(vref)
let vrs_v     = v(vrs)
let ped_step_mv = (v(vrs) - v(vrs_az))*1e3
print vbn_v vcas_v vb_tail_v vb_cs_v vb_op_v vref_v vrs_v ped_step_mv

* ---------------------------------------------------------------------------
* Supply, reference copies and PMOS gate levels
* ---------------------------------------------------------------------------
* The DAC master carries the copy of the pin current that sets IRAMP.
let supply_ua     = -i(vdd)*1e6
let pin_ua        = @m.xbias.xmin.msky130_fd_pr__nfet_01v8[id]*1e6
let master_ua     = @m.xbias.xmcopy.msky130_fd_pr__nfet_01v8[id]*1e6
let master_to_pin = master_ua/pin_ua
let pgate_dac_v   = v(xbias.pgate)
let pgate_bias_v  = v(xbias.pbias)
let pgate_v       = min(pgate_dac_v, pgate_bias_v)
print supply_ua pin_ua master_ua master_to_pin
print pgate_dac_v pgate_bias_v pgate_v

* ---------------------------------------------------------------------------
* Recovery of the sampled lines
* ---------------------------------------------------------------------------
* Three rows from empty hold capacitors: line error at the first SMP fall,
* then held error at the third, both against the operating point.
let tail_dc = v(tail_far)
let cs_dc   = v(cs_far)
let vref_dc = v(vref_far)
set tail_dc = "$&tail_dc"
set cs_dc   = "$&cs_dc"
set vref_dc = "$&vref_dc"
tran 5n 24.7u
let tail_err = (v(tail_far) - $tail_dc)*1e3
let cs_err   = (v(cs_far) - $cs_dc)*1e3
let vref_err = (v(vref_far) - $vref_dc)*1e3
let tail_held_err = (v(vbth) - $tail_dc)*1e3
let cs_held_err   = (v(vbch) - $cs_dc)*1e3
let vref_held_err = (v(vrefh) - $vref_dc)*1e3
meas tran tail_row1_mv find tail_err at=3.04u
meas tran cs_row1_mv   find cs_err   at=3.04u
meas tran vref_row1_mv find vref_err at=3.04u
meas tran tail_held3_mv find tail_held_err at=24.64u
meas tran cs_held3_mv   find cs_held_err   at=24.64u
meas tran vref_held3_mv find vref_held_err at=24.64u
let line_row1_mv = max(abs(tail_row1_mv), max(abs(cs_row1_mv), abs(vref_row1_mv)))
let held_row3_mv = max(abs(tail_held3_mv), max(abs(cs_held3_mv), abs(vref_held3_mv)))
print line_row1_mv held_row3_mv
.endc
.end
