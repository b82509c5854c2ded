frame: dark column in a bright frame, the line term of 255 lines
* ---------------------------------------------------------------------------
* frame.sp: dark victim against 255 lines stepping at the reset
* ---------------------------------------------------------------------------
.include ../analog/col_sink.spice
.include ../analog/col_cds.spice
.include ../analog/col_sbias.spice
.include ../analog/col_cmp.spice
.include ../analog/bias_gen.spice
.include ../analog/ramp_gen.spice
.include ../analog/column.spice
.include lib/supply.spice
.include lib/kickback_bank.spice
.include lib/kickback_setup.spice

.control
set num_threads=1
save v(cmpo0) v(cmpo2) v(cmpo_lump) v(xcol2.xsink.vbn_hold) v(vbn_far) v(vcas_far)

* The victim sits at dark. The other 255 lines (aggressors, lumped column,
* columns 3 to 7 and the idle columns) step by 0.1 V in run 1 and 1.0 V in
* run 2, so that all of them fire after the victim in both runs.
set half = "$&vhalf"
set tramp = "$&tramp"
alterparam victim_dv = 0
foreach run 1 2
  if $run = 1
    alterparam agg_dv = 0.1
    alterparam other_dv = 0.1
  end
  if $run = 2
    alterparam agg_dv = 1.0
    alterparam other_dv = 1.0
  end
  reset
  tran 0.2n $&tstop 0 1n
  set plot_$run = $curplot
  meas tran victim when v(cmpo2)=$half rise=1 td=$tramp
  set victim = "$&victim"
  meas tran agg_peak max v(cmpo0) from=$tramp to=$victim
  meas tran lump_peak max v(cmpo_lump) from=$tramp to=$victim
  if agg_peak > vhalf
    echo "lines fired before the victim in run $run"
    quit 1
  end
  if lump_peak > vhalf
    echo "lines fired before the victim in run $run"
    quit 1
  end
  if $run = 1
    set victim_1 = "$&victim"
  end
  meas tran vbn_x find v(vbn_far) at=$victim_1
  meas tran vcas_x find v(vcas_far) at=$victim_1
  meas tran sink_x find v(xcol2.xsink.vbn_hold) at=$victim_1
end

* shift of the dark victim for a frame of 255 lines at 1.0 V against one
* at 0 V, scaled from the 0.9 V between the runs (the term is near linear)
let frame_signed_lsb = ({$plot_2}.victim - {$plot_1}.victim)/tcount/0.9
let frame_line_lsb = abs(frame_signed_lsb)
let frame_dark_code = ({$plot_1}.victim - t704)/tcount
let frame_vbn_step_mv = 1e3*({$plot_2}.vbn_x - {$plot_1}.vbn_x)
let frame_vcas_step_mv = 1e3*({$plot_2}.vcas_x - {$plot_1}.vcas_x)
let frame_sink_gate_step_mv = 1e3*({$plot_2}.sink_x - {$plot_1}.sink_x)
print frame_line_lsb frame_signed_lsb frame_dark_code
print frame_vbn_step_mv frame_vcas_step_mv frame_sink_gate_step_mv
.endc
.end
