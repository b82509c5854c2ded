trim_dac: ramp current at every trim code
* ---------------------------------------------------------------------------
* trim_dac.sp: IRAMP over the 32 trim codes into 1.2 V
* ---------------------------------------------------------------------------
.include ../analog/bias_gen.spice
.include lib/supply.spice

* supply and reference
Vdd    vdd_board 0 {vdd}
Xfeed  vdd_board vdd board_feed
Xiref  iref 0 board_iref
Cpin   iref 0 5p

* trim bits from the tester through logic buffers
Vlog   vlog  0 {vdd}
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xdrv4  code4 0 0 vlog vlog trim4 sky130_fd_sc_hd__buf_2
Xdrv3  code3 0 0 vlog vlog trim3 sky130_fd_sc_hd__buf_2
Xdrv2  code2 0 0 vlog vlog trim2 sky130_fd_sc_hd__buf_2
Xdrv1  code1 0 0 vlog vlog trim1 sky130_fd_sc_hd__buf_2
Xdrv0  code0 0 0 vlog vlog trim0 sky130_fd_sc_hd__buf_2

* ramp generator virtual ground, 11 mV above VRS while ramping
Vramp  iramp 0 1.2

Xbias  iref trim4 trim3 trim2 trim1 trim0 vbn vcas vb_tail vb_cs vref vrs vrs_az vb_op iramp vdd 0 bias_gen

.control
set num_threads=1
save i(vramp) i(vdd) v(vdd_board) v(vrs)

op
let vground = v(vrs) + 0.011
alter vramp dc = $&vground
op
set base = $curplot
let vhigh = v(vdd_board)
let iramp_ua = vector(32)
let supply_ua = vector(32)

* sweep the codes
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = (rest - 2*floor(rest/2))*vhigh
    alter vcode$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  set point = $curplot
  setplot $base
  let iramp_ua[code] = {$point}.i(vramp)*1e6
  let supply_ua[code] = -{$point}.i(vdd)*1e6
  destroy $point
  setplot $base
  let code = code + 1
end
print iramp_ua

* figures relative to code 16
let iramp_code16_ua = iramp_ua[16]
let step_pct = (iramp_ua[1,31] - iramp_ua[0,30])/iramp_code16_ua*100
let step_min_pct = vecmin(step_pct)
let step_max_pct = vecmax(step_pct)
let range_low_pct = (iramp_ua[0]/iramp_code16_ua - 1)*100
let range_high_pct = (iramp_ua[31]/iramp_code16_ua - 1)*100
let monotonic = 0
if step_min_pct > 0
  let monotonic = 1
end

* supply current over the codes
let supply_code16_ua = supply_ua[16]
let supply_change_ua = vecmax(supply_ua) - vecmin(supply_ua)
let supply_change_pct = supply_change_ua/supply_code16_ua*100
print iramp_code16_ua step_min_pct step_max_pct range_low_pct range_high_pct monotonic
print supply_code16_ua supply_change_ua supply_change_pct
.endc
.end
