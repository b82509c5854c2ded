kickback: victim code shift from columns that fire together
* ---------------------------------------------------------------------------
* kickback.sp: victim shift from 64 aggressors, held and shared bias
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

.param tcount = 6.25n
.param tlead  = 0.3u
.param tstop  = {tlead+848*tcount}

* aggressor input (0 dark, 0.8 V late) and SMP held on through conversion
.param agg_dv   = 0
.param smp_hold = 0

* Count 0 of the row at t = tlead. The run starts from the previous row's
* settled end, with every column at its reset level and its sink saturated,
* so that the precharge and the row start move the sinks' channel charge as
* in every row.
.param t0   = {tlead}
.param t48  = {tlead+48*tcount}
.param t488 = {tlead+488*tcount}
.param t504 = {tlead+504*tcount}
.param t512 = {tlead+512*tcount}
.param t680 = {tlead+680*tcount}
.param t704 = {tlead+704*tcount}
.param tedge = 0.1n

.csparam tcount = {tcount}
.csparam tstop  = {tstop}
.csparam vhalf  = {vdd/2}
.csparam t0     = {t0}
.csparam t504   = {t504}
.csparam t704   = {t704}
.csparam tramp  = {t680+50n}
.csparam tavg1  = {t48+1.7u}
.csparam tavg2  = {t48+2.7u}

* ---------------------------------------------------------------------------
* Supplies: every pin through 1 ohm and 1 nH
* ---------------------------------------------------------------------------
Vavdd    avdd_board 0 {vdd}
Xfeed_a  avdd_board avdd board_feed
Xfeed_s  0 avss board_feed
Vdvdd    dvdd_board 0 {vdd}
Xfeed_d  dvdd_board dvdd board_feed
Xdecap_d dvdd 0 sky130_fd_pr__cap_mim_m3_1 W=500 L=500 mult=2 m=2
Xiref    iref 0 board_iref

* ---------------------------------------------------------------------------
* Row controls through logic buffers
* ---------------------------------------------------------------------------
* AZ and SMP start on, so the held nodes begin from a sampled level.
Vpre_l   pre_l   0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t48} {vdd} {t48+tedge} 0)
Vaz_l    az_l    0 pwl(0 {vdd} {t504} {vdd} {t504+tedge} 0)
Vazb_l   azb_l   0 pwl(0 0 {t504} 0 {t504+tedge} {vdd})
Vsmp_l   smp_l   0 pwl(0 {vdd} {t488} {vdd} {t488+tedge} {vdd*smp_hold})
Vsmpb_l  smpb_l  0 pwl(0 0 {t488} 0 {t488+tedge} {vdd*(1-smp_hold)})
Vped_l   ped_l   0 pwl(0 0 {t512} 0 {t512+tedge} {vdd})
Vrrst_l  rrst_l  0 pwl(0 {vdd} {t680} {vdd} {t680+tedge} 0)
Vrrstb_l rrstb_l 0 pwl(0 0 {t680} 0 {t680+tedge} {vdd})
Xdpre    pre_l   0 0 dvdd dvdd pre   sky130_fd_sc_hd__buf_8
Xdaz     az_l    0 0 dvdd dvdd az    sky130_fd_sc_hd__buf_8
Xdazb    azb_l   0 0 dvdd dvdd azb   sky130_fd_sc_hd__buf_8
Xdsmp    smp_l   0 0 dvdd dvdd smp   sky130_fd_sc_hd__buf_8
Xdsmpb   smpb_l  0 0 dvdd dvdd smpb  sky130_fd_sc_hd__buf_8
Xdped    ped_l   0 0 dvdd dvdd ped   sky130_fd_sc_hd__buf_2
Xdrrst   rrst_l  0 0 dvdd dvdd rrst  sky130_fd_sc_hd__buf_2
Xdrrstb  rrstb_l 0 0 dvdd dvdd rrstb sky130_fd_sc_hd__buf_2

* trim code 16
Xtie     0 0 dvdd dvdd trim_hi trim_lo sky130_fd_sc_hd__conb_1

* 14 mm of control wire (2.8 pF) plus the driver inputs of the idle
* columns; their SMP drivers and precharge gates are in the bank's idle load
Cline_pre  pre  0 2.8p
Cline_az   az   0 3.4p
Cline_azb  azb  0 3.4p
Cline_smp  smp  0 2.8p
Cline_smpb smpb 0 2.8p

* ---------------------------------------------------------------------------
* Bank: shared blocks, rails, wires and 186 idle columns
* ---------------------------------------------------------------------------
Xbank iref trim_hi trim_lo trim_lo trim_lo trim_lo ped rrst rrstb smp smpb pre
+     ramp_far vbn_far vcas_far tail_far cs_far vref_far vdd_far vss_far avdd avss kickback_bank
+     tpre={t0} tsel={t48} treset={t512}

* ---------------------------------------------------------------------------
* Converting columns at the far end of the rails
* ---------------------------------------------------------------------------
* 0 and 1 aggressors, 2 the victim at 64 mV, 3 to 7 at 0.3 V, and the
* lumped column of 62 aggressors. Column 0 and the lumped column have their
* own supply taps for the current ratio.
Vsup_agg  vdd_far vdd_agg  0
Vsup_lump vdd_far vdd_lump 0

Xcol0 col0 ramp_far vbn_far vcas_far pre tail_far cs_far vref_far smp smpb az azb cmpo0 vdd_agg vss_far column
Xcol1 col1 ramp_far vbn_far vcas_far pre tail_far cs_far vref_far smp smpb az azb cmpo1 vdd_far vss_far column
Xcol2 col2 ramp_far vbn_far vcas_far pre tail_far cs_far vref_far smp smpb az azb cmpo2 vdd_far vss_far column
Xcol3 col3 ramp_far vbn_far vcas_far pre tail_far cs_far vref_far smp smpb az azb cmpo3 vdd_far vss_far column
Xcol4 col4 ramp_far vbn_far vcas_far pre tail_far cs_far vref_far smp smpb az azb cmpo4 vdd_far vss_far column
Xcol5 col5 ramp_far vbn_far vcas_far pre tail_far cs_far vref_far smp smpb az azb cmpo5 vdd_far vss_far column
Xcol6 col6 ramp_far vbn_far vcas_far pre tail_far cs_far vref_far smp smpb az azb cmpo6 vdd_far vss_far column
Xcol7 col7 ramp_far vbn_far vcas_far pre tail_far cs_far vref_far smp smpb az azb cmpo7 vdd_far vss_far column
Xlump col_lump ramp_far vbn_far vcas_far pre tail_far cs_far vref_far smp smpb az azb cmpo_lump vdd_lump vss_far column mult=62

* inputs through the column lines
Xin0    col0     column_input step={agg_dv} tpre={t0} tsel={t48} treset={t512}
Xin1    col1     column_input step={agg_dv} tpre={t0} tsel={t48} treset={t512}
Xin2    col2     column_input step=0.064 tpre={t0} tsel={t48} treset={t512}
Xin3    col3     column_input step=0.3 tpre={t0} tsel={t48} treset={t512}
Xin4    col4     column_input step=0.3 tpre={t0} tsel={t48} treset={t512}
Xin5    col5     column_input step=0.3 tpre={t0} tsel={t48} treset={t512}
Xin6    col6     column_input step=0.3 tpre={t0} tsel={t48} treset={t512}
Xin7    col7     column_input step=0.3 tpre={t0} tsel={t48} treset={t512}
Xin_lump col_lump column_input step={agg_dv} lines=62 tpre={t0} tsel={t48} treset={t512}

* column latch inputs; the lumped output carries 62 of them
Xlat0 cmpo0 0 0 dvdd dvdd lat0 sky130_fd_sc_hd__buf_1
Xlat1 cmpo1 0 0 dvdd dvdd lat1 sky130_fd_sc_hd__buf_1
Xlat2 cmpo2 0 0 dvdd dvdd lat2 sky130_fd_sc_hd__buf_1
Xlat3 cmpo3 0 0 dvdd dvdd lat3 sky130_fd_sc_hd__buf_1
Xlat4 cmpo4 0 0 dvdd dvdd lat4 sky130_fd_sc_hd__buf_1
Xlat5 cmpo5 0 0 dvdd dvdd lat5 sky130_fd_sc_hd__buf_1
Xlat6 cmpo6 0 0 dvdd dvdd lat6 sky130_fd_sc_hd__buf_1
Xlat7 cmpo7 0 0 dvdd dvdd lat7 sky130_fd_sc_hd__buf_1
Clat_lump cmpo_lump 0 0.33p

.control
set num_threads=1
save v(cmpo0) v(cmpo2) v(cmpo_lump) v(col2) v(xcol2.vrefh) v(ramp_far) v(vbn_far) v(vcas_far)
save v(vss_far) v(vdd_far) v(xbank.vrs) v(xbank.xbias.vbn_boost_b)
save i(vsup_agg) i(vsup_lump)

* Runs a (1), b (2): biases held; c (3), d (4): SMP held on. In a and c the
* aggressors sit at dark and fire about 64 counts before the victim, in b
* and d at 0.8 V, after it.
set half = "$&vhalf"
set tramp = "$&tramp"
set t0 = "$&t0"
set t504 = "$&t504"
set tavg1 = "$&tavg1"
set tavg2 = "$&tavg2"
foreach run 1 2 3 4
  if $run = 1
    alterparam agg_dv = 0
    alterparam smp_hold = 0
  end
  if $run = 2
    alterparam agg_dv = 0.8
    alterparam smp_hold = 0
  end
  if $run = 3
    alterparam agg_dv = 0
    alterparam smp_hold = 1
  end
  if $run = 4
    alterparam agg_dv = 0.8
    alterparam smp_hold = 1
  end
  reset
  tran 0.2n $&tstop 0 1n
  set plot_$run = $curplot

  * crossings after RRST falls, each under a name of this run's own
  if $run = 1
    meas tran victim_a when v(cmpo2)=$half rise=1 td=$tramp
    meas tran agg_a when v(cmpo0)=$half rise=1 td=$tramp
    meas tran lump_a when v(cmpo_lump)=$half rise=1 td=$tramp
    meas tran iagg_a avg i(vsup_agg) from=$tavg1 to=$tavg2
    meas tran ilump_a avg i(vsup_lump) from=$tavg1 to=$tavg2
    set victim_a = "$&victim_a"
    meas tran vss_a find v(vss_far) at=$victim_a
    meas tran vdd_a find v(vdd_far) at=$victim_a
    meas tran col_a find v(col2) at=$victim_a
    meas tran ramp_a find v(ramp_far) at=$victim_a
    meas tran held_a find v(xcol2.vrefh) at=$victim_a
    meas tran vbn_a find v(vbn_far) at=$victim_a
    meas tran vcas_a find v(vcas_far) at=$victim_a
    meas tran vrs_a find v(xbank.vrs) at=$victim_a
    meas tran col_az_a find v(col2) at=$t504
    meas tran vbn_az_a find v(vbn_far) at=$t504
    meas tran vbn_row_a find v(vbn_far) at=$t0
    meas tran boost_a min v(xbank.xbias.vbn_boost_b) from=$t0 to=$victim_a
  end
  if $run = 2
    meas tran victim_b when v(cmpo2)=$half rise=1 td=$tramp
    set victim_b = "$&victim_b"
    meas tran vss_b find v(vss_far) at=$victim_a
    meas tran vdd_b find v(vdd_far) at=$victim_a
    meas tran col_b find v(col2) at=$victim_a
    meas tran ramp_b find v(ramp_far) at=$victim_a
    meas tran held_b find v(xcol2.vrefh) at=$victim_a
    meas tran vbn_b find v(vbn_far) at=$victim_a
    meas tran vcas_b find v(vcas_far) at=$victim_a
    meas tran vrs_b find v(xbank.vrs) at=$victim_a
    meas tran col_az_b find v(col2) at=$t504
    meas tran vbn_az_b find v(vbn_far) at=$t504
    meas tran boost_b min v(xbank.xbias.vbn_boost_b) from=$t0 to=$victim_b
    meas tran agg_peak_b max v(cmpo0) from=$tramp to=$victim_b
    meas tran lump_peak_b max v(cmpo_lump) from=$tramp to=$victim_b
    set agg_peak_b = "$&agg_peak_b"
    set lump_peak_b = "$&lump_peak_b"
  end
  if $run = 3
    meas tran victim_c when v(cmpo2)=$half rise=1 td=$tramp
    meas tran agg_c when v(cmpo0)=$half rise=1 td=$tramp
    meas tran lump_c when v(cmpo_lump)=$half rise=1 td=$tramp
  end
  if $run = 4
    meas tran victim_d when v(cmpo2)=$half rise=1 td=$tramp
    set victim_d = "$&victim_d"
    meas tran agg_peak_d max v(cmpo0) from=$tramp to=$victim_d
    meas tran lump_peak_d max v(cmpo_lump) from=$tramp to=$victim_d
    set agg_peak_d = "$&agg_peak_d"
    set lump_peak_d = "$&lump_peak_d"
  end
end

* Shift in counts, with its sign, and the figures. The measures are taken
* from each run's own plot, since string copies keep only five digits.
let shift_held = ({$plot_2}.victim_b - {$plot_1}.victim_a)/tcount
let shift_shared = ({$plot_4}.victim_d - {$plot_3}.victim_c)/tcount
let victim_shift_lsb = abs(shift_held)
let victim_shift_shared_bias_lsb = abs(shift_shared)
let victim_shift_signed_lsb = shift_held
let victim_shift_shared_signed_lsb = shift_shared
let avss_step_mv = 1e3*({$plot_1}.vss_a - {$plot_2}.vss_b)
let lumped_current_ratio = {$plot_1}.ilump_a/{$plot_1}.iagg_a

* shared nets and the victim's own at its crossing in run a, less run b
let victim_col_step_mv = 1e3*({$plot_1}.col_a - {$plot_2}.col_b)
let ramp_step_mv = 1e3*({$plot_1}.ramp_a - {$plot_2}.ramp_b)
let held_vrefh_step_mv = 1e3*({$plot_1}.held_a - {$plot_2}.held_b)
let vbn_step_mv = 1e3*({$plot_1}.vbn_a - {$plot_2}.vbn_b)
let vcas_step_mv = 1e3*({$plot_1}.vcas_a - {$plot_2}.vcas_b)
let vrs_step_mv = 1e3*({$plot_1}.vrs_a - {$plot_2}.vrs_b)
let avdd_step_mv = 1e3*({$plot_1}.vdd_a - {$plot_2}.vdd_b)

* The victim's code sees only what moves after AZ opens: COL and VBN from
* count 504 to the crossing, run a less run b
let victim_col_drift_mv = victim_col_step_mv - 1e3*({$plot_1}.col_az_a - {$plot_2}.col_az_b)
let vbn_drift_mv = vbn_step_mv - 1e3*({$plot_1}.vbn_az_a - {$plot_2}.vbn_az_b)

* VBN over the conversion in run a, common to every column, and the
* lowest gate of the VBN boost switch (at the supply while the boost is off)
let vbn_row_drift_mv = 1e3*({$plot_1}.vbn_a - {$plot_1}.vbn_az_a)
let vbn_row_start_mv = 1e3*({$plot_1}.vbn_az_a - {$plot_1}.vbn_row_a)
let vbn_boost_gate_v = {$plot_1}.boost_a
let boost_gate_b = {$plot_2}.boost_b
if boost_gate_b < vbn_boost_gate_v
  let vbn_boost_gate_v = boost_gate_b
end

* counts from the aggressors' decisions to the victim's, and the victim's
* crossing counted from count 704
let victim_crossing_code = ({$plot_1}.victim_a - t704)/tcount
let aggressor_lead_counts = ({$plot_1}.victim_a - {$plot_1}.agg_a)/tcount
let lumped_lead_counts = ({$plot_1}.victim_a - {$plot_1}.lump_a)/tcount
let aggressor_lead_shared_counts = ({$plot_3}.victim_c - {$plot_3}.agg_c)/tcount

* The figures are void unless every aggressor fired well before the victim
* in runs a and c, and none had fired by the victim's crossing in b and d.
let lead_least = aggressor_lead_counts
if lumped_lead_counts < lead_least
  let lead_least = lumped_lead_counts
end
if aggressor_lead_shared_counts < lead_least
  let lead_least = aggressor_lead_shared_counts
end
if lead_least < 16
  echo "aggressors did not fire ahead of the victim"
  quit 1
end
let late_peak = $agg_peak_b
foreach peak $lump_peak_b $agg_peak_d $lump_peak_d
  if $peak > late_peak
    let late_peak = $peak
  end
end
if late_peak > vhalf
  echo "aggressors at 0.8 V fired before the victim"
  quit 1
end

print victim_shift_lsb victim_shift_shared_bias_lsb avss_step_mv lumped_current_ratio
print victim_shift_signed_lsb victim_shift_shared_signed_lsb
print victim_col_step_mv ramp_step_mv held_vrefh_step_mv
print vbn_step_mv vcas_step_mv vrs_step_mv avdd_step_mv
print victim_col_drift_mv vbn_drift_mv vbn_row_drift_mv vbn_row_start_mv vbn_boost_gate_v
print victim_crossing_code aggressor_lead_counts lumped_lead_counts aggressor_lead_shared_counts
.endc
.end
