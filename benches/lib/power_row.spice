* ---------------------------------------------------------------------------
* power_row.spice: one column, ramp and bias over a row
* ---------------------------------------------------------------------------
* Body of the power deck, completed by tools/power.py with the corner header,
* the cells, the logic cells and the trim code ties. bias_gen, ramp_gen and
* the column each draw from a supply source of their own; the other 255
* columns are loads on the ramp, the bias nets and the control lines, on a
* fourth supply that is not counted. The column sink takes its current from
* the column line, so no part of it reaches a supply source.

.param tcount  = 6.25n
.param trow    = {1728*tcount}
.param tramp   = 1u
.param tpor    = 0.997u
.param tstart  = {tpor + 4n - tcount}
.param treset  = {tstart + 512*tcount}
.param vreset  = 1.52
.param vin     = 0.512

* The deck starts from the operating point with the supplies up, so the
* hold caps start at their biases, and the mean is taken over the second
* row, from its count 40 to count 40 of the third. Both ends of the window
* sit in the precharge with the ramp in reset, so the ramp load and the hold
* caps hold the same charge at each end.
.param tfrom   = {tstart + trow + 40*tcount}
.param tto     = {tfrom + trow}
.param tstop   = {tto + 5n}
.csparam tstop  = {tstop}
.csparam tfrom  = {tfrom}
.csparam tto    = {tto}

* ---------------------------------------------------------------------------
* Supplies from the operating point, conversion logic and trim code
* ---------------------------------------------------------------------------
Xsupply avdd_unused dvdd vpix iref clk_a por_a row_supplies start=1
Xlogic  clk_a por_a cmpo 0 0 0 0 0 0 0
+       dvdd pre snk_line az_line azb_line smp_line smpb_line ped_line rrst_line rrstb_line
+       sel_drive rst_drive photo row_control

* one source for each measured block, each with its board feed and 1 nF
Vsup_column column_board 0 dc {vdd}
Vsup_ramp   ramp_board   0 dc {vdd}
Vsup_bias   bias_board   0 dc {vdd}
Vsup_loads  loads_board  0 dc {vdd}
Xfeed_column column_board avdd_column board_feed
Xfeed_ramp   ramp_board   avdd_ramp   board_feed
Xfeed_bias   bias_board   avdd_bias   board_feed
Xfeed_loads  loads_board  avdd_loads  board_feed
Xdecap_column avdd_column 0 sky130_fd_pr__cap_mim_m3_1 W=500 L=500 mult=2 m=2
Xdecap_ramp   avdd_ramp   0 sky130_fd_pr__cap_mim_m3_1 W=500 L=500 mult=2 m=2
Xdecap_bias   avdd_bias   0 sky130_fd_pr__cap_mim_m3_1 W=500 L=500 mult=2 m=2
Xdecap_loads  avdd_loads  0 sky130_fd_pr__cap_mim_m3_1 W=500 L=500 mult=2 m=2

* ---------------------------------------------------------------------------
* Tester source at mid-scale through the panel line
* ---------------------------------------------------------------------------
* reset level, then the signal from the start of each row to the reset at
* count 512
Vtester src 0 pwl(0 {vreset} {tstart} {vreset} {tstart+20n} {vreset-vin}
+             {treset} {vreset-vin} {treset+20n} {vreset}
+             {tstart+trow} {vreset} {tstart+trow+20n} {vreset-vin}
+             {treset+trow} {vreset-vin} {treset+trow+20n} {vreset}
+             {tstart+2*trow} {vreset} {tstart+2*trow+20n} {vreset-vin}
+             {treset+2*trow} {vreset-vin} {treset+2*trow+20n} {vreset}
+             {tstart+3*trow} {vreset} {tstart+3*trow+20n} {vreset-vin})
Rsrc  src  far 2k
Xline far  chip column_line
Xbump chip col bump

* ---------------------------------------------------------------------------
* Shared blocks
* ---------------------------------------------------------------------------
Xbias iref trim4 trim3 trim2 trim1 trim0 vbn vcas vb_tail vb_cs vref vrs vrs_az vb_op iramp
+     avdd_bias 0 bias_gen
Xramp iramp vrs vrs_az rrst_line rrstb_line ped_line vb_op ramp avdd_ramp 0 ramp_gen

* ramp and bias nets across the bank, 14 mm of 1 um metal 3 (wire estimate)
Rramp_1 ramp   ramp_1   175
Cramp_1 ramp_1 0        0.7p
Rramp_2 ramp_1 ramp_2   175
Cramp_2 ramp_2 0        0.7p
Rramp_3 ramp_2 ramp_3   175
Cramp_3 ramp_3 0        0.7p
Rramp_4 ramp_3 ramp_far 175
Cramp_4 ramp_far 0      0.7p
Rbias_vbn  vbn     vbn_far     500
Rbias_vcas vcas    vcas_far    500
Rbias_tail vb_tail vb_tail_far 500
Rbias_cs   vb_cs   vb_cs_far   500
Rbias_vref vref    vref_far    500
Cbias_vbn  vbn_far     0 2p
Cbias_vcas vcas_far    0 2p
Cbias_tail vb_tail_far 0 2p
Cbias_cs   vb_cs_far   0 2p
Cbias_vref vref_far    0 2p

* ---------------------------------------------------------------------------
* The other 255 columns
* ---------------------------------------------------------------------------
.param n_idle = 255

* Sinks with their held gates, which load VBN while SNK is high. Their
* lines sit at ground, so they draw no current.
Xsink_idle 0 vbn_far vcas_far pre snk_line avdd_loads 0 col_sink mult={n_idle}

* Ramp load: Cr in series with the rest of X (Cs and the comparator input),
* since X floats from AZ off onwards. Rx_idle only gives X a DC level.
Xcr_idle   ramp_2 x_idle sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult={n_idle} m={n_idle}
Xcs_idle   x_idle 0      sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult={n_idle} m={n_idle}
Cgate_idle x_idle 0      12.75p
Rx_idle    x_idle 0      1g

* control lines: 14 mm of wire and the local driver inputs
Cline_pre  pre       0 2.9p
Cline_az   az_line   0 3.5p
Cline_azb  azb_line  0 3.5p
Cline_smp  smp_line  0 2.9p
Cline_smpb smpb_line 0 2.9p
Cline_snk  snk_line  0 2.9p

* sampled-bias switches, drivers and hold caps, which load the bias nets
* while SMP is high
Xsbias_idle vb_tail_far vb_cs_far vref_far smp_line smpb_line vbth_idle vbch_idle vrefh_idle
+           avdd_loads 0 col_sbias mult={n_idle}

* ---------------------------------------------------------------------------
* Measured column, at the far end
* ---------------------------------------------------------------------------
Xcol col ramp_far vbn_far vcas_far pre snk_line vb_tail_far vb_cs_far vref_far smp_line smpb_line
+    az_line azb_line cmpo avdd_column 0 0 column

.control
set num_threads=1
save i(vsup_column) i(vsup_ramp) i(vsup_bias) v(column_board) v(ramp_board) v(bias_board)
+    v(col) v(ramp_far) v(cmpo)
tran 2n $&tstop 0 2n

* mean currents drawn over one row, and the source levels over the same row
meas tran column_mean avg i(vsup_column) from=$&tfrom to=$&tto
meas tran ramp_mean   avg i(vsup_ramp)   from=$&tfrom to=$&tto
meas tran bias_mean   avg i(vsup_bias)   from=$&tfrom to=$&tto
meas tran column_level  avg v(column_board) from=$&tfrom to=$&tto
meas tran ramp_level    avg v(ramp_board)   from=$&tfrom to=$&tto
meas tran bias_level    avg v(bias_board)   from=$&tfrom to=$&tto
let column_ua     = -1e6*column_mean
let ramp_ua       = -1e6*ramp_mean
let bias_ua       = -1e6*bias_mean
let column_supply = column_level
let ramp_supply   = ramp_level
let bias_supply   = bias_level
print column_ua ramp_ua bias_ua column_supply ramp_supply bias_supply

* the column must convert in the measured row: its first CMPO rise after
* the ramp starts, as a count from code 0 (count 704 of the row)
let ramp_start = tfrom + (680 - 40)*6.25n
meas tran cmpo_rise when v(cmpo)=0.9 rise=1 from=$&ramp_start
let crossing_count = (cmpo_rise - tfrom)/6.25n + 40 - 704
print crossing_count
.endc
