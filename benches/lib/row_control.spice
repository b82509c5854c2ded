* ---------------------------------------------------------------------------
* row_control.spice: conversion logic under d_cosim with its drivers
* ---------------------------------------------------------------------------
* The RTL runs in Icarus through d_cosim. Its outputs reach the macro's
* control lines through sky130_fd_sc_hd drivers on DVDD, and each comparator
* output reaches it through a latch-input buffer. SEL_DRIVE and RST_DRIVE are
* the sensor's 5 V row-driver outputs, to be fed through 2 kohm.
.subckt row_control CLK_A POR_A CMPO0 CMPO1 CMPO2 CMPO3 CMPO4 CMPO5 CMPO6 CMPO7
+ DVDD PRE SNK AZ AZB SMP SMPB PED RRST RRSTB SEL_DRIVE RST_DRIVE PHOTO

* inputs
aclk   [CLK_A POR_A] [clk_d por_d] bridge_in
aload  [cmpo_buf0 cmpo_buf1 cmpo_buf2 cmpo_buf3 cmpo_buf4 cmpo_buf5 cmpo_buf6 cmpo_buf7]
+      [cmpo_d0 cmpo_d1 cmpo_d2 cmpo_d3 cmpo_d4 cmpo_d5 cmpo_d6 cmpo_d7] bridge_in
Xin0 CMPO0 0 0 DVDD DVDD cmpo_buf0 sky130_fd_sc_hd__buf_1
Xin1 CMPO1 0 0 DVDD DVDD cmpo_buf1 sky130_fd_sc_hd__buf_1
Xin2 CMPO2 0 0 DVDD DVDD cmpo_buf2 sky130_fd_sc_hd__buf_1
Xin3 CMPO3 0 0 DVDD DVDD cmpo_buf3 sky130_fd_sc_hd__buf_1
Xin4 CMPO4 0 0 DVDD DVDD cmpo_buf4 sky130_fd_sc_hd__buf_1
Xin5 CMPO5 0 0 DVDD DVDD cmpo_buf5 sky130_fd_sc_hd__buf_1
Xin6 CMPO6 0 0 DVDD DVDD cmpo_buf6 sky130_fd_sc_hd__buf_1
Xin7 CMPO7 0 0 DVDD DVDD cmpo_buf7 sky130_fd_sc_hd__buf_1

* logic
alogic [clk_d por_d cmpo_d0 cmpo_d1 cmpo_d2 cmpo_d3 cmpo_d4 cmpo_d5 cmpo_d6 cmpo_d7]
+      [pre_d sel_d az_d azb_d smp_d smpb_d srst_d ped_d rrst_d rrstb_d photo_d snk_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/row_logic"]

* line drivers
abr_ctl [pre_d az_d azb_d smp_d smpb_d ped_d rrst_d rrstb_d photo_d snk_d]
+       [pre_l az_l azb_l smp_l smpb_l ped_l rrst_l rrstb_l PHOTO snk_l] bridge_out
Xdrv_pre   pre_l   0 0 DVDD DVDD PRE   sky130_fd_sc_hd__buf_8
Xdrv_az    az_l    0 0 DVDD DVDD AZ    sky130_fd_sc_hd__buf_8
Xdrv_azb   azb_l   0 0 DVDD DVDD AZB   sky130_fd_sc_hd__buf_8
Xdrv_smp   smp_l   0 0 DVDD DVDD SMP   sky130_fd_sc_hd__buf_8
Xdrv_smpb  smpb_l  0 0 DVDD DVDD SMPB  sky130_fd_sc_hd__buf_8
Xdrv_snk   snk_l   0 0 DVDD DVDD SNK   sky130_fd_sc_hd__buf_8
Xdrv_ped   ped_l   0 0 DVDD DVDD PED   sky130_fd_sc_hd__buf_2
Xdrv_rrst  rrst_l  0 0 DVDD DVDD RRST  sky130_fd_sc_hd__buf_2
Xdrv_rrstb rrstb_l 0 0 DVDD DVDD RRSTB sky130_fd_sc_hd__buf_2

* sensor row driver
abr_hv [sel_d srst_d] [SEL_DRIVE RST_DRIVE] bridge_hv

.model bridge_in  adc_bridge(in_low=0.8 in_high=0.82 rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n)
.model bridge_hv  dac_bridge(out_low=0 out_high=5.0 out_undef=0 t_rise=20n t_fall=20n)
.ends row_control

* board supplies, from 0 V or (start=1) from their levels, and the bench
* clock and power-on reset
.subckt row_supplies AVDD DVDD VPIX IREF CLK_A POR_A start=0
Vavdd   avdd_board 0 pwl(0 {start*vdd} {tramp} {vdd})
Xfeed_a avdd_board AVDD board_feed
Vdvdd   dvdd_board 0 pwl(0 {start*vdd} {tramp} {vdd})
Xfeed_d dvdd_board DVDD board_feed
Cdec_d  DVDD 0 1n
Vvpix   VPIX 0 pwl(0 {start*vpix} {tramp} {vpix})
Xiref   IREF 0 board_iref
Vclk    CLK_A 0 pulse(0 {vdd} 1n 0.2n 0.2n {tcount/2-0.2n} {tcount})
Vpor    POR_A 0 pwl(0 {vdd} {tpor} {vdd} {tpor+0.2n} 0)
.ends row_supplies
