delay: comparator decision delay from dark to mid-scale on the bank's ramp
* ---------------------------------------------------------------------------
* delay.sp: decision delay against the input level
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

* levels: column 2 dark, 0, 1 and the lumped column 16 mV, then 32 mV,
* 64 mV, 0.2, 0.35 and 0.5 V
alterparam victim_dv = 0
alterparam agg_dv    = 0.016
alterparam level3    = 0.032
alterparam level4    = 0.064
alterparam level5    = 0.2
alterparam level6    = 0.35
alterparam level7    = 0.5
reset
save v(xcol0.x) v(cmpo0) v(xcol2.x) v(cmpo2)
save v(xcol3.x) v(cmpo3) v(xcol4.x) v(cmpo4)
save v(xcol5.x) v(cmpo5) v(xcol6.x) v(cmpo6)
save v(xcol7.x) v(cmpo7) v(ramp_far)
let tstop_delay = t0 + 1320*tcount
tran 0.2n $&tstop_delay 0 1n

* Delay from X returning to its level at the end of auto-zero, where the
* preamplifier stands as it was sampled, to CMPO rising, in counts. X falls
* through that level once the ramp runs.
set half = "$&vhalf"
set tramp = "$&tramp"
let t_az_end = t504 - 1n
foreach col 2 0 3 4 5 6 7
  meas tran x_az_{$col} find v(xcol{$col}.x) at=$&t_az_end
  let overdrive = v(xcol{$col}.x) - x_az_{$col}
  meas tran cross_{$col} when overdrive=0 fall=1 td=$tramp
  meas tran fire_{$col} when v(cmpo{$col})=$half rise=1 td=$tramp
  let delay_{$col} = (fire_{$col} - cross_{$col})/tcount
end
let delay_dark_counts = delay_2
let delay_16mv_counts = delay_0
let delay_32mv_counts = delay_3
let delay_64mv_counts = delay_4
let delay_200mv_counts = delay_5
let delay_350mv_counts = delay_6
let delay_500mv_counts = delay_7

* spread over the levels, and the dark column's code
let delay_least = delay_2
let delay_most = delay_2
foreach col 0 3 4 5 6 7
  let delay_this = delay_{$col}
  if delay_this < delay_least
    let delay_least = delay_this
  end
  if delay_this > delay_most
    let delay_most = delay_this
  end
end
let delay_spread_counts = delay_most - delay_least
let delay_dark_excess_counts = delay_2 - delay_7
let dark_code = (fire_2 - t704)/tcount

* comparators that fired between AZ opening and the ramp's start
let az_flips = 0
let t_az = t504 + 2n
let t_ramp = t0 + 680*tcount
foreach col 2 0 3 4 5 6 7
  meas tran early_{$col} max v(cmpo{$col}) from=$&t_az to=$&t_ramp
  let early_this = early_{$col}
  if early_this > vhalf
    let az_flips = az_flips + 1
  end
end

* ramp slope over counts 690 to 700 and 900 to 910, in mV a count
foreach count 690 700 900 910
  let at_count = t0 + $count*tcount
  meas tran ramp_$count find v(ramp_far) at=$&at_count
end
let slope_start_mv = 1e3*(ramp_690 - ramp_700)/10
let slope_mid_mv = 1e3*(ramp_900 - ramp_910)/10

print delay_dark_counts delay_16mv_counts delay_32mv_counts delay_64mv_counts
print delay_200mv_counts delay_350mv_counts delay_500mv_counts
print delay_spread_counts delay_dark_excess_counts dark_code az_flips slope_start_mv slope_mid_mv
.endc
.end
