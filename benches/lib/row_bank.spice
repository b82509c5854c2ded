* ---------------------------------------------------------------------------
* row_bank.spice: bank, logic and sensor of the row benches
* ---------------------------------------------------------------------------
* Body of the row decks, completed by tools/row.py with the corner header,
* the cells, the supply start, tramp and tpor, and the measures.

.param tcount  = 6.25n
.param trow    = {1728*tcount}
.param tstart  = {tpor + 4n - tcount}
.param tstop   = {tstart + trow + 20n}

* photocurrent for 1 mV at COL over the 2.4 us window (tt calibration)
.param ipermv  = 0.762n
.csparam tstop  = {tstop}
.csparam tstart = {tstart}
.csparam tcount = {tcount}

* ---------------------------------------------------------------------------
* Supplies, conversion logic and trim code 16
* ---------------------------------------------------------------------------
Xsupply avdd dvdd vpix iref clk_a por_a row_supplies start={supply_start}
Xlogic  clk_a por_a cmpo0 cmpo1 cmpo2 cmpo3 cmpo4 cmpo5 cmpo6 cmpo7
+       dvdd pre snk_line az_line azb_line smp_line smpb_line ped_line rrst_line rrstb_line
+       sel_drive rst_drive photo row_control
Xtie_hi 0 0 dvdd dvdd trim4 tie_lo_unused sky130_fd_sc_hd__conb_1
Xtie_lo 0 0 dvdd dvdd tie_hi_unused trim_lo sky130_fd_sc_hd__conb_1

* ---------------------------------------------------------------------------
* Sensor: row driver, 3T pixels at the far end of 169 mm lines
* ---------------------------------------------------------------------------
* The sensor's RST is the array reset while the logic is in reset, then the
* row reset.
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
+     pre snk_line az_line azb_line smp_line smpb_line ped_line rrst_line rrstb_line
+     trim4 trim_lo trim_lo trim_lo trim_lo iref ramp_far avdd 0 0 bank8

.control
set num_threads=1
save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(ramp_far)
tran 2n $&tstop 0 2n

* COL at the signal sample (AZ off, count 504) and settled after the reset
* (count 1700)
let tsig = tstart + 504*tcount + 3n
let trst = tstart + 1700*tcount
foreach col 0 1 2 3 4 5 6 7
  meas tran sig_c{$col} find v(col{$col}) at=$&tsig
  meas tran rst_c{$col} find v(col{$col}) at=$&trst
  let in_r1_c{$col}_mv = 1e3*(rst_c{$col} - sig_c{$col})
  print in_r1_c{$col}_mv
end
.endc
