* ---------------------------------------------------------------------------
* trim_row.spice: one row converting two tester levels
* ---------------------------------------------------------------------------
* Body of the tester's conversion deck, completed by tools/trim.py with the
* corner header, the cells, the trim code ties and the levels vin_low and
* vin_high. The tester's source stands in for the sensor: reset level, then
* the signal level from the start of the row until the reset at count 512,
* through the follower's output resistance and the panel line. One column
* converts each level, on the bank's two-column form.

.param tcount  = 6.25n
.param trow    = {1728*tcount}
.param tramp   = 1u
.param tpor    = 0.997u
.param tstart  = {tpor + 4n - tcount}
.param tstop   = {tstart + trow + 20n}
.param treset  = {tstart + 512*tcount}
.param vreset  = 1.52
.csparam tstop  = {tstop}
.csparam tstart = {tstart}
.csparam tcount = {tcount}

* ---------------------------------------------------------------------------
* Supplies from the operating point and conversion logic
* ---------------------------------------------------------------------------
Xsupply avdd dvdd vpix iref clk_a por_a row_supplies start=1
Xlogic  clk_a por_a cmpo0 cmpo1 0 0 0 0 0 0
+       dvdd pre snk_line az_line azb_line smp_line smpb_line ped_line rrst_line rrstb_line
+       sel_drive rst_drive photo row_control

* ---------------------------------------------------------------------------
* Tester source: one column at each level
* ---------------------------------------------------------------------------
Vlow   src_low  0 pwl(0 {vreset} {tstart} {vreset} {tstart+20n} {vreset-vin_low}
+                     {treset} {vreset-vin_low} {treset+20n} {vreset})
Vhigh  src_high 0 pwl(0 {vreset} {tstart} {vreset} {tstart+20n} {vreset-vin_high}
+                     {treset} {vreset-vin_high} {treset+20n} {vreset})
Rsrc0 src_low  far0 2k
Rsrc1 src_high far1 2k
Xline0 far0 chip0 column_line
Xline1 far1 chip1 column_line
Xbump0 chip0 col0 bump
Xbump1 chip1 col1 bump

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------
Xbank col0 col1 cmpo0 cmpo1
+     pre snk_line az_line azb_line smp_line smpb_line ped_line rrst_line rrstb_line
+     trim4 trim3 trim2 trim1 trim0 iref ramp_far avdd 0 0 bank2

.control
set num_threads=1
save v(col0) v(col1)
tran 2n $&tstop 0 2n

* pin input: COL settled after the reset less COL at AZ off
let tsig = tstart + 504*tcount + 3n
let trst = tstart + 1700*tcount
foreach col 0 1
  meas tran sig_c{$col} find v(col{$col}) at=$&tsig
  meas tran rst_c{$col} find v(col{$col}) at=$&trst
  let in_r1_c{$col}_mv = 1e3*(rst_c{$col} - sig_c{$col})
  print in_r1_c{$col}_mv
end
.endc
.end
