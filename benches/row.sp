row: eight columns over two rows from power-up
* ---------------------------------------------------------------------------
* row.sp: whole bank converting two rows from power-up
* ---------------------------------------------------------------------------
.include ../analog/column.spice
.include ../analog/bank8.spice
.include lib/pixel.spice
.include lib/line.spice
.include lib/supply.spice

.param tcount  = 6.25n
.param trow    = {1728*tcount}
.param tramp   = 2u
.param tpor    = 2.997u
.param tstart  = {tpor + 4n - tcount}
.param tstop   = {tstart + 2*trow + 20n}

* photocurrent for 1 mV at COL over the 2.4 us window (tt calibration)
.param ipermv  = 0.762n
.csparam tstop  = {tstop}
.csparam tstart = {tstart}
.csparam trow   = {trow}
.csparam tcount = {tcount}

* ---------------------------------------------------------------------------
* Supplies, from 0 V with the sensor array held in reset
* ---------------------------------------------------------------------------
Vavdd  avdd_board 0 pwl(0 0 {tramp} {vdd})
Xfeed_a avdd_board avdd board_feed
Vdvdd  dvdd_board 0 pwl(0 0 {tramp} {vdd})
Xfeed_d dvdd_board dvdd board_feed
Cdec_d dvdd 0 1n
Vvpix  vpix 0 pwl(0 0 {tramp} {vpix})
Xiref  iref 0 board_iref

* ---------------------------------------------------------------------------
* Conversion logic: RTL under d_cosim, clock and power-on reset from the bench
* ---------------------------------------------------------------------------
Vclk   clk_a 0 pulse(0 {vdd} 1n 0.2n 0.2n {tcount/2-0.2n} {tcount})
Vpor   por_a 0 pwl(0 {vdd} {tpor} {vdd} {tpor+0.2n} 0)
aclk   [clk_a por_a] [clk_d por_d] bridge_in
aload  [cmpo_buf0 cmpo_buf1 cmpo_buf2 cmpo_buf3 cmpo_buf4 cmpo_buf5 cmpo_buf6 cmpo_buf7]
+      [cmpo_d0 cmpo_d1 cmpo_d2 cmpo_d3 cmpo_d4 cmpo_d5 cmpo_d6 cmpo_d7] bridge_in
alogic [clk_d por_d cmpo_d0 cmpo_d1 cmpo_d2 cmpo_d3 cmpo_d4 cmpo_d5 cmpo_d6 cmpo_d7]
+      [pre_d sel_d az_d azb_d smp_d smpb_d srst_d ped_d rrst_d rrstb_d photo_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/row_logic"]
.model bridge_in adc_bridge(in_low=0.8 in_high=0.82 rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n)
.model bridge_hv dac_bridge(out_low=0 out_high=5.0 out_undef=0 t_rise=20n t_fall=20n)

* logic outputs into the macro's line drivers
abr_ctl [pre_d az_d azb_d smp_d smpb_d ped_d rrst_d rrstb_d photo_d]
+       [pre_l az_l azb_l smp_l smpb_l ped_l rrst_l rrstb_l photo] bridge_out
Xdrv_pre   pre_l   0 0 dvdd dvdd pre   sky130_fd_sc_hd__buf_8
Xdrv_az    az_l    0 0 dvdd dvdd az_line    sky130_fd_sc_hd__buf_8
Xdrv_azb   azb_l   0 0 dvdd dvdd azb_line   sky130_fd_sc_hd__buf_8
Xdrv_smp   smp_l   0 0 dvdd dvdd smp_line   sky130_fd_sc_hd__buf_8
Xdrv_smpb  smpb_l  0 0 dvdd dvdd smpb_line  sky130_fd_sc_hd__buf_8
Xdrv_ped   ped_l   0 0 dvdd dvdd ped_line   sky130_fd_sc_hd__buf_2
Xdrv_rrst  rrst_l  0 0 dvdd dvdd rrst_line  sky130_fd_sc_hd__buf_2
Xdrv_rrstb rrstb_l 0 0 dvdd dvdd rrstb_line sky130_fd_sc_hd__buf_2

* trim code 16 from tie cells
Xtie_hi 0 0 dvdd dvdd trim4 tie_lo_unused sky130_fd_sc_hd__conb_1
Xtie_lo 0 0 dvdd dvdd tie_hi_unused trim_lo sky130_fd_sc_hd__conb_1

* comparator outputs into the column latches' inputs
Xin0 cmpo0 0 0 dvdd dvdd cmpo_buf0 sky130_fd_sc_hd__buf_1
Xin1 cmpo1 0 0 dvdd dvdd cmpo_buf1 sky130_fd_sc_hd__buf_1
Xin2 cmpo2 0 0 dvdd dvdd cmpo_buf2 sky130_fd_sc_hd__buf_1
Xin3 cmpo3 0 0 dvdd dvdd cmpo_buf3 sky130_fd_sc_hd__buf_1
Xin4 cmpo4 0 0 dvdd dvdd cmpo_buf4 sky130_fd_sc_hd__buf_1
Xin5 cmpo5 0 0 dvdd dvdd cmpo_buf5 sky130_fd_sc_hd__buf_1
Xin6 cmpo6 0 0 dvdd dvdd cmpo_buf6 sky130_fd_sc_hd__buf_1
Xin7 cmpo7 0 0 dvdd dvdd cmpo_buf7 sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Sensor: row driver, 3T pixels at the far end of 169 mm lines
* ---------------------------------------------------------------------------
* The sensor's RST is the array reset during power-up, then the row reset.
abr_hv [sel_d srst_d] [sel_drive rst_drive] bridge_hv
Rsel   sel_drive sel_hv 2k
Rrst   rst_drive rst_hv 2k

* levels: dark, 16 mV, 64 mV, 0.1, 0.3, 0.5, 0.65 and 0.8 V
Xpix0 vpix rst_hv sel_hv photo far0 pixel_3t iphoto=0
Xpix1 vpix rst_hv sel_hv photo far1 pixel_3t iphoto={16*ipermv}
Xpix2 vpix rst_hv sel_hv photo far2 pixel_3t iphoto={64*ipermv}
Xpix3 vpix rst_hv sel_hv photo far3 pixel_3t iphoto={100*ipermv}
Xpix4 vpix rst_hv sel_hv photo far4 pixel_3t iphoto={300*ipermv}
Xpix5 vpix rst_hv sel_hv photo far5 pixel_3t iphoto={500*ipermv}
Xpix6 vpix rst_hv sel_hv photo far6 pixel_3t iphoto={650*ipermv}
Xpix7 vpix rst_hv sel_hv photo far7 pixel_3t iphoto={800*ipermv}
Xline0 far0 chip0 column_line
Xline1 far1 chip1 column_line
Xline2 far2 chip2 column_line
Xline3 far3 chip3 column_line
Xline4 far4 chip4 column_line
Xline5 far5 chip5 column_line
Xline6 far6 chip6 column_line
Xline7 far7 chip7 column_line
Xbump0 chip0 col0 bump
Xbump1 chip1 col1 bump
Xbump2 chip2 col2 bump
Xbump3 chip3 col3 bump
Xbump4 chip4 col4 bump
Xbump5 chip5 col5 bump
Xbump6 chip6 col6 bump
Xbump7 chip7 col7 bump

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------
Xbank col0 col1 col2 col3 col4 col5 col6 col7
+     cmpo0 cmpo1 cmpo2 cmpo3 cmpo4 cmpo5 cmpo6 cmpo7
+     pre az_line azb_line smp_line smpb_line ped_line rrst_line rrstb_line
+     trim4 trim_lo trim_lo trim_lo trim_lo iref ramp_far avdd 0 bank8

.control
set num_threads=1
save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(ramp_far)
tran 2n $&tstop 0 2n

* COL at the signal sample (AZ off, count 504) and settled after the reset
* (count 1700), both rows
foreach row 1 2
  let tsig = tstart + ($row - 1)*trow + 504*tcount + 3n
  let trst = tstart + ($row - 1)*trow + 1700*tcount
  foreach col 0 1 2 3 4 5 6 7
    meas tran sig_r{$row}_c{$col} find v(col{$col}) at=$&tsig
    meas tran rst_r{$row}_c{$col} find v(col{$col}) at=$&trst
    let in_r{$row}_c{$col}_mv = 1e3*(rst_r{$row}_c{$col} - sig_r{$row}_c{$col})
    print in_r{$row}_c{$col}_mv
  end
end
.endc
.end
