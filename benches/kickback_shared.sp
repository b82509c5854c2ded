kickback_shared: victim code shift with the comparator biases shared
* ---------------------------------------------------------------------------
* kickback_shared.sp: the kickback runs with SMP held on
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
save v(cmpo0) v(cmpo2) v(cmpo_lump)

* SMP stays on through conversion, so every column's comparator biases
* hang on the shared nets. Aggressors at dark (1), 0.8 V (2) and 0.4 V (3),
* as in kickback.sp.
set half = "$&vhalf"
set tramp = "$&tramp"
alterparam smp_hold = 1
foreach run 1 2 3
  if $run = 1
    alterparam agg_dv = 0
  end
  if $run = 2
    alterparam agg_dv = 0.8
  end
  if $run = 3
    alterparam agg_dv = 0.4
  end
  reset
  tran 0.2n $&tstop 0 1n
  set plot_$run = $curplot
  meas tran victim when v(cmpo2)=$half rise=1 td=$tramp
  set victim = "$&victim"
  if $run = 1
    meas tran agg when v(cmpo0)=$half rise=1 td=$tramp
    meas tran lump when v(cmpo_lump)=$half rise=1 td=$tramp
  end
  if $run ne 1
    meas tran agg_peak max v(cmpo0) from=$tramp to=$victim
    meas tran lump_peak max v(cmpo_lump) from=$tramp to=$victim
    let late_peak = agg_peak
    if lump_peak > late_peak
      let late_peak = lump_peak
    end
    if late_peak > vhalf
      echo "late aggressors fired before the victim in run $run"
      quit 1
    end
  end
end

* shift, line and firing terms as in kickback.sp
let shift_shared = ({$plot_2}.victim - {$plot_1}.victim)/tcount
let victim_shift_shared_bias_lsb = abs(shift_shared)
let victim_shift_shared_signed_lsb = shift_shared
let victim_line_shared_lsb = 2*({$plot_2}.victim - {$plot_3}.victim)/tcount
let victim_firing_shared_lsb = shift_shared*(-1) + victim_line_shared_lsb

* void unless the dark aggressors fired well before the victim
let aggressor_lead_shared_counts = ({$plot_1}.victim - {$plot_1}.agg)/tcount
let lumped_lead_shared_counts = ({$plot_1}.victim - {$plot_1}.lump)/tcount
let lead_least = aggressor_lead_shared_counts
if lumped_lead_shared_counts < lead_least
  let lead_least = lumped_lead_shared_counts
end
if lead_least < 16
  echo "aggressors did not fire ahead of the victim"
  quit 1
end

print victim_shift_shared_bias_lsb victim_shift_shared_signed_lsb
print victim_firing_shared_lsb victim_line_shared_lsb
print aggressor_lead_shared_counts lumped_lead_shared_counts
.endc
.end
