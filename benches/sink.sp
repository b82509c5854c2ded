sink: column sink compliance and precharge
* ---------------------------------------------------------------------------
* sink.sp: sink current at COL = 0.35 V and precharge of the column line
* ---------------------------------------------------------------------------
.include ../analog/bias_gen.spice
.include ../analog/col_sink.spice
.include lib/supply.spice
.include lib/line.spice

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------
Vdd    vdd_board 0 {vdd}
Xfeed  vdd_board vdd board_feed
Vlog   vlog      0 {vdd}

* board source; the pin adds at most 5 pF (pad, ESD and bond wire)
Xiref  iref 0 board_iref
Cpin   iref 0 5p

* trim code 16 from tie cells
Xtie_hi 0 0 vlog vlog trim4 tie_lo_unused sky130_fd_sc_hd__conb_1
Xtie_lo 0 0 vlog vlog tie_hi_unused pre_off sky130_fd_sc_hd__conb_1

* sink gates sampled throughout
Xtie_snk 0 0 vlog vlog snk tie_lo_snk sky130_fd_sc_hd__conb_1

* ramp generator virtual ground
Vvground iramp 0 1.2

Xbias  iref trim4 pre_off pre_off pre_off pre_off vbn vcas vb_tail vb_cs vref vrs vrs_az vb_op iramp vdd 0 bias_gen

* ---------------------------------------------------------------------------
* Sinks
* ---------------------------------------------------------------------------
* compliance: COL forced at the bottom of the slow_cold window
Vforce col_dc 0 0.35
Xdc    col_dc vbn vcas pre_off snk vdd 0 col_sink

* Precharge: panel line from 1.45 V, PRE from the bank's line driver, whose
* line carries 14 mm of wire and the other columns' PRE gates (7.5 pF).
Xline  far chip column_line
Xbump  chip col bump
Xsink  col vbn vcas pre snk vdd 0 col_sink
Vpre_l pre_l 0 pwl(0 0 10n 0 10.2n {vdd})
Xdrv   pre_l 0 0 vlog vlog pre sky130_fd_sc_hd__buf_8
Cline  pre 0 7.5p
.ic v(col)=1.45 v(chip)=1.45 v(far)=1.45

.control
set num_threads=1
save v(col) v(far) v(pre) v(vlog) i(vforce)

* sink current at the bottom and the top of the window
op
set base = $curplot
let sink_ua = -i(vforce)*1e6
let pre_half = v(vlog)/2
set pre_half = "$&pre_half"
alter vforce dc = 1.45
op
set point = $curplot
setplot $base
let sink_top_ua = -{$point}.i(vforce)*1e6
print sink_ua sink_top_ua
alter vforce dc = 0.35

* COL and the far end 0.3 us after PRE crosses mid-supply
tran 0.5n 400n
meas tran pre_edge_s when v(pre)=$pre_half rise=1
let t_check = pre_edge_s + 300n
set t_check = "$&t_check"
let col_mv = v(col)*1e3
let far_mv = v(far)*1e3
meas tran pre_mv find col_mv at=$t_check
meas tran pre_far_mv find far_mv at=$t_check
.endc
.end
