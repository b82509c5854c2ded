kickback: victim code shift from columns that fire together
* ---------------------------------------------------------------------------
* kickback.sp: victim shift from 64 aggressors, held bias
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
save v(cmpo0) v(cmpo2) v(cmpo_lump) v(col2) v(xcol2.vrefh) v(ramp_far) v(vbn_far) v(vcas_far)
save v(xcol2.xsink.vbn_hold) v(vss_far) v(vdd_far) v(xbank.vrs) v(xbank.xbias.vbn_boost_b)
save i(vsup_agg) i(vsup_lump)

* The aggressors sit at dark in run 1 and fire about 64 counts before the
* victim; at 0.8 V (2) and 0.4 V (3) they fire after it, so those runs
* differ by the aggressor lines' level alone. kickback_shared.sp repeats
* them with SMP held on.
set half = "$&vhalf"
set tramp = "$&tramp"
set t0 = "$&t0"
set t504 = "$&t504"
set tavg1 = "$&tavg1"
set tavg2 = "$&tavg2"
foreach run 1 2 3
  if $run = 1
    alterparam agg_dv = 0
    alterparam smp_hold = 0
  end
  if $run = 2
    alterparam agg_dv = 0.8
    alterparam smp_hold = 0
  end
  if $run = 3
    alterparam agg_dv = 0.4
    alterparam smp_hold = 0
  end
  reset
  tran 0.2n $&tstop 0 1n
  set plot_$run = $curplot

  * every run: the victim's crossing after RRST falls
  meas tran victim when v(cmpo2)=$half rise=1 td=$tramp
  set victim = "$&victim"

  * dark aggressors: their crossings and the supply currents
  if $run = 1
    meas tran agg when v(cmpo0)=$half rise=1 td=$tramp
    meas tran lump when v(cmpo_lump)=$half rise=1 td=$tramp
    meas tran iagg avg i(vsup_agg) from=$tavg1 to=$tavg2
    meas tran ilump avg i(vsup_lump) from=$tavg1 to=$tavg2
  end

  * late aggressors must not fire before the victim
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

  * shared nets and the victim's own nodes, at run 1's crossing
  if $run = 1
    set victim_1 = "$&victim"
  end
  meas tran vss_x find v(vss_far) at=$victim_1
  meas tran vdd_x find v(vdd_far) at=$victim_1
  meas tran col_x find v(col2) at=$victim_1
  meas tran ramp_x find v(ramp_far) at=$victim_1
  meas tran held_x find v(xcol2.vrefh) at=$victim_1
  meas tran vbn_x find v(vbn_far) at=$victim_1
  meas tran vcas_x find v(vcas_far) at=$victim_1
  meas tran vrs_x find v(xbank.vrs) at=$victim_1
  meas tran sink_x find v(xcol2.xsink.vbn_hold) at=$victim_1
  meas tran col_az find v(col2) at=$t504
  meas tran vbn_az find v(vbn_far) at=$t504
  meas tran sink_az find v(xcol2.xsink.vbn_hold) at=$t504
  meas tran vbn_row find v(vbn_far) at=$t0
  meas tran boost min v(xbank.xbias.vbn_boost_b) from=$t0 to=$victim
end

* Crossing shifts in counts, with their signs. The measures are taken from
* each run's own plot, since string copies keep only five digits.
let shift_held = ({$plot_2}.victim - {$plot_1}.victim)/tcount
let victim_shift_lsb = abs(shift_held)
let victim_shift_signed_lsb = shift_held

* Line term: the shift that 64 lines at 0.8 V cause against 64 at 0 V,
* twice the 0.4 V to 0.8 V difference (the term is near linear). Firing
* term: the shift that their firing causes, run 1 against run 2 with the
* line term taken out.
let victim_line_lsb = 2*({$plot_2}.victim - {$plot_3}.victim)/tcount
let victim_firing_lsb = shift_held*(-1) + victim_line_lsb

let avss_step_mv = 1e3*({$plot_1}.vss_x - {$plot_2}.vss_x)
let lumped_current_ratio = {$plot_1}.ilump/{$plot_1}.iagg

* shared nets and the victim's own at its crossing in run 1, less run 2
let victim_col_step_mv = 1e3*({$plot_1}.col_x - {$plot_2}.col_x)
let ramp_step_mv = 1e3*({$plot_1}.ramp_x - {$plot_2}.ramp_x)
let held_vrefh_step_mv = 1e3*({$plot_1}.held_x - {$plot_2}.held_x)
let vbn_step_mv = 1e3*({$plot_1}.vbn_x - {$plot_2}.vbn_x)
let vcas_step_mv = 1e3*({$plot_1}.vcas_x - {$plot_2}.vcas_x)
let vrs_step_mv = 1e3*({$plot_1}.vrs_x - {$plot_2}.vrs_x)
let avdd_step_mv = 1e3*({$plot_1}.vdd_x - {$plot_2}.vdd_x)
let sink_gate_step_mv = 1e3*({$plot_1}.sink_x - {$plot_2}.sink_x)

* The victim's code sees only what moves after AZ opens: COL from count 504
* to the crossing, run 1 less run 2
let victim_col_drift_mv = victim_col_step_mv - 1e3*({$plot_1}.col_az - {$plot_2}.col_az)

* The victim's held sink gate over the conversion in run 1, and the shared
* VBN, which the sinks no longer see after count 200
let vbn_row_drift_mv = 1e3*({$plot_1}.sink_x - {$plot_1}.sink_az)
let vbn_shared_drift_mv = 1e3*({$plot_1}.vbn_x - {$plot_1}.vbn_az)
let vbn_row_start_mv = 1e3*({$plot_1}.vbn_az - {$plot_1}.vbn_row)
let vbn_boost_gate_v = {$plot_1}.boost
let boost_gate_b = {$plot_2}.boost
if boost_gate_b < vbn_boost_gate_v
  let vbn_boost_gate_v = boost_gate_b
end

* counts from the aggressors' decisions to the victim's, and the victim's
* crossing counted from count 704
let victim_crossing_code = ({$plot_1}.victim - t704)/tcount
let aggressor_lead_counts = ({$plot_1}.victim - {$plot_1}.agg)/tcount
let lumped_lead_counts = ({$plot_1}.victim - {$plot_1}.lump)/tcount

* The figures are void unless every dark aggressor fired well before the
* victim.
let lead_least = aggressor_lead_counts
if lumped_lead_counts < lead_least
  let lead_least = lumped_lead_counts
end
if lead_least < 16
  echo "aggressors did not fire ahead of the victim"
  quit 1
end

print victim_shift_lsb avss_step_mv lumped_current_ratio
print victim_firing_lsb victim_line_lsb victim_shift_signed_lsb
print victim_col_step_mv ramp_step_mv held_vrefh_step_mv sink_gate_step_mv
print vbn_step_mv vcas_step_mv vrs_step_mv avdd_step_mv
print victim_col_drift_mv vbn_row_drift_mv vbn_shared_drift_mv vbn_row_start_mv vbn_boost_gate_v
print victim_crossing_code aggressor_lead_counts lumped_lead_counts
.endc
.end
