* ---------------------------------------------------------------------------
* kickback_setup.spice: bank, rails, controls and columns of the kickback bench
* ---------------------------------------------------------------------------
.param tcount = 6.25n
.param tlead  = 0.3u
.param tstop  = {tlead+848*tcount}

* inputs of the aggressors, the victim and the other lines, and SMP held on
* through conversion for the shared-bias runs
.param agg_dv    = 0
.param victim_dv = 0.064
.param other_dv  = 0.3
.param smp_hold  = 0

* columns 3 to 7 take the other level unless a bench sets their own
.param level3 = {other_dv}
.param level4 = {other_dv}
.param level5 = {other_dv}
.param level6 = {other_dv}
.param level7 = {other_dv}

* Count 0 of the row at t = tlead. The run starts from the previous row's
* settled end, with every column at its reset level and its sink saturated,
* so that the precharge and the row start move the sinks' channel charge as
* in every row.
.param t0   = {tlead}
.param t48  = {tlead+48*tcount}
.param t200 = {tlead+200*tcount}
.param t488 = {tlead+488*tcount}
.param t504 = {tlead+504*tcount}
.param t505 = {tlead+505*tcount}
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
Xfeed_sv 0 svss board_feed
Vdvdd    dvdd_board 0 {vdd}
Xfeed_d  dvdd_board dvdd board_feed
Xdecap_d dvdd 0 sky130_fd_pr__cap_mim_m3_1 W=500 L=500 mult=2 m=2
Xiref    iref 0 board_iref

* ---------------------------------------------------------------------------
* Row controls through logic buffers
* ---------------------------------------------------------------------------
* AZ, SMP and SNK start on, so the held nodes begin from a sampled level.
* SNK opens 0.1 us before count 0, as at the end of every row.
Vsnk_l   snk_l   0 pwl(0 {vdd} {t0-0.1u} {vdd} {t0-0.1u+tedge} 0 {t48} 0 {t48+tedge} {vdd}
+                      {t200} {vdd} {t200+tedge} 0)
Vpre_l   pre_l   0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t48} {vdd} {t48+tedge} 0)
Vaz_l    az_l    0 pwl(0 {vdd} {t504} {vdd} {t504+tedge} 0)
Vazb_l   azb_l   0 pwl(0 0 {t504} 0 {t504+tedge} {vdd})
Vsmp_l   smp_l   0 pwl(0 {vdd} {t488} {vdd} {t488+tedge} {vdd*smp_hold})
Vsmpb_l  smpb_l  0 pwl(0 0 {t488} 0 {t488+tedge} {vdd*(1-smp_hold)})
Vped_l   ped_l   0 pwl(0 0 {t505} 0 {t505+tedge} {vdd})
Vrrst_l  rrst_l  0 pwl(0 {vdd} {t680} {vdd} {t680+tedge} 0)
Vrrstb_l rrstb_l 0 pwl(0 0 {t680} 0 {t680+tedge} {vdd})
Xdpre    pre_l   0 0 dvdd dvdd pre   sky130_fd_sc_hd__buf_8
Xdaz     az_l    0 0 dvdd dvdd az    sky130_fd_sc_hd__buf_8
Xdazb    azb_l   0 0 dvdd dvdd azb   sky130_fd_sc_hd__buf_8
Xdsmp    smp_l   0 0 dvdd dvdd smp   sky130_fd_sc_hd__buf_8
Xdsmpb   smpb_l  0 0 dvdd dvdd smpb  sky130_fd_sc_hd__buf_8
Xdsnk    snk_l   0 0 dvdd dvdd snk   sky130_fd_sc_hd__buf_8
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
Cline_snk  snk  0 2.8p

* ---------------------------------------------------------------------------
* Bank: shared blocks, rails, wires and 186 idle columns
* ---------------------------------------------------------------------------
Xbank iref trim_hi trim_lo trim_lo trim_lo trim_lo ped rrst rrstb smp smpb pre snk
+     ramp_far vbn_far vcas_far tail_far cs_far vref_far vdd_far vss_far svss_far avdd avss svss kickback_bank
+     tpre={t0} tsel={t48} treset={t512} idle_dv={other_dv}

* ---------------------------------------------------------------------------
* Converting columns at the far end of the rails
* ---------------------------------------------------------------------------
* 0 and 1 aggressors, 2 the victim, 3 to 7 and the idle columns at the
* other level, and the lumped column of 62 aggressors. Column 0 and the
* lumped column have their own supply taps for the current ratio.
Vsup_agg  vdd_far vdd_agg  0
Vsup_lump vdd_far vdd_lump 0

Xcol0 col0 ramp_far vbn_far vcas_far pre snk tail_far cs_far vref_far smp smpb az azb cmpo0 vdd_agg vss_far svss_far column
Xcol1 col1 ramp_far vbn_far vcas_far pre snk tail_far cs_far vref_far smp smpb az azb cmpo1 vdd_far vss_far svss_far column
Xcol2 col2 ramp_far vbn_far vcas_far pre snk tail_far cs_far vref_far smp smpb az azb cmpo2 vdd_far vss_far svss_far column
Xcol3 col3 ramp_far vbn_far vcas_far pre snk tail_far cs_far vref_far smp smpb az azb cmpo3 vdd_far vss_far svss_far column
Xcol4 col4 ramp_far vbn_far vcas_far pre snk tail_far cs_far vref_far smp smpb az azb cmpo4 vdd_far vss_far svss_far column
Xcol5 col5 ramp_far vbn_far vcas_far pre snk tail_far cs_far vref_far smp smpb az azb cmpo5 vdd_far vss_far svss_far column
Xcol6 col6 ramp_far vbn_far vcas_far pre snk tail_far cs_far vref_far smp smpb az azb cmpo6 vdd_far vss_far svss_far column
Xcol7 col7 ramp_far vbn_far vcas_far pre snk tail_far cs_far vref_far smp smpb az azb cmpo7 vdd_far vss_far svss_far column
Xlump col_lump ramp_far vbn_far vcas_far pre snk tail_far cs_far vref_far smp smpb az azb cmpo_lump vdd_lump vss_far svss_far column mult=62

* inputs through the column lines
Xin0    col0     column_input step={agg_dv} tpre={t0} tsel={t48} treset={t512}
Xin1    col1     column_input step={agg_dv} tpre={t0} tsel={t48} treset={t512}
Xin2    col2     column_input step={victim_dv} tpre={t0} tsel={t48} treset={t512}
Xin3    col3     column_input step={level3} tpre={t0} tsel={t48} treset={t512}
Xin4    col4     column_input step={level4} tpre={t0} tsel={t48} treset={t512}
Xin5    col5     column_input step={level5} tpre={t0} tsel={t48} treset={t512}
Xin6    col6     column_input step={level6} tpre={t0} tsel={t48} treset={t512}
Xin7    col7     column_input step={level7} tpre={t0} tsel={t48} treset={t512}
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

