noise: input-referred column noise, an ESTIMATE from .noise plus computed kT/C
* ---------------------------------------------------------------------------
* noise.sp: column noise estimate, term by term
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so every figure here is an estimate from .noise of the circuit
* in its own phase.
*
* The code follows the change of COL and RAMP from the instant AZ opens
* (count 504) to the decision (count 704 + code), so the ramp and line
* spectra are weighted by 4 sin^2(pi f T) and integrated from 1 Hz to 10 GHz
* at T for codes 4, 512 and 1023, and the largest is kept. The auto-zero
* sample and the comparator are integrated over their own bands from 10 kHz.
*
* The res_high_po resistors of ramp_gen and bias_gen were checked to make
* noise here (ramp_gen's Rz gives 28 uV at RAMP while ramping, tt), and no
* res_xhigh_po lies in these paths. The only g5v0d10v5 devices in them are
* the cascodes of the sink and of bias_gen's VBN and VCAS branches, all
* saturated, and the sink's PRE device, which is off.
.include ../analog/col_cds.spice
.include ../analog/col_cmp.spice
.include ../analog/col_sink.spice
.include ../analog/ramp_gen.spice
.include ../analog/bias_gen.spice
.include lib/line.spice
.include lib/supply.spice
.include lib/ramp_bias.spice

* ---------------------------------------------------------------------------
* supplies, logic levels
* ---------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vlogic vlog 0 {vdd}
vhigh  high_l 0 {vdd}
vlow   low_l  0 0
Xdhigh high_l 0 0 vlog vlog line_high sky130_fd_sc_hd__buf_2
Xdlow  low_l  0 0 vlog vlog line_low  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* bench biases of the column
* ---------------------------------------------------------------------------
itail vdd vb_tail 5u
XDt   vb_tail vb_tail 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
ics   vdd vb_cs 2u
XDc   vb_cs vb_cs 0 0     sky130_fd_pr__nfet_01v8 W=2 L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
vref  vref 0 0.9

* Held biases. After SMP opens each hold cap keeps a frozen sample, which has
* no noise of its own in any later phase, so the comparators below take them
* from noiseless sources set to the bench biases' levels. Their kT/C is the
* bias term.
vbth_h  vbth  0 dc 0.7 ac 0
vbch_h  vbch  0 dc 0.7 ac 0
vrefh_h vrefh 0 dc 0.9 ac 1

* ---------------------------------------------------------------------------
* A: auto-zero loop
* ---------------------------------------------------------------------------
* OTA in unity feedback through the AZ switch, with Cs, Cr and the wire on X.
* COL and RAMP are quiet here; their own noise is taken in C and D.
vcol_a  col_a  0 1.0
vramp_a ramp_a 0 1.184
Xcds_a  col_a ramp_a x_a col_cds
Cwx_a   x_a 0 2f
Xcmp_a  x_a vrefh vbth vbch line_high line_low cmpo_a vdd 0 col_cmp
XLp_a   latb_a cmpo_a vlog vlog sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn_a   latb_a cmpo_a 0    0    sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* ---------------------------------------------------------------------------
* B: comparator during the ramp
* ---------------------------------------------------------------------------
* Open loop at the trip point. Chokes of 1 GH close the auto-zero paths at DC
* only (output to X, gain stage to its gate, output to the hold and band-limit
* nodes), so the operating point is the one that auto-zero leaves. The
* output noise over the preamplifier's own pole, divided by its gain, is the
* noise at X. The gain stage only narrows the band further, so this errs high.
vcol_b  col_b  0 dc 1.0 ac 0
vramp_b ramp_b 0 1.184
Xcds_b  col_b ramp_b x_b col_cds
Cwx_b   x_b 0 2f
Xcmp_b  x_b vrefh vbth vbch line_low line_high cmpo_b vdd 0 col_cmp
XLp_b   latb_b cmpo_b vlog vlog sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn_b   latb_b cmpo_b 0    0    sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Lx_b    xcmp_b.out x_b              1e9
Lg_b    xcmp_b.cs  xcmp_b.gate      1e9
Lh_b    xcmp_b.out xcmp_b.hold      1e9
Lz_b    xcmp_b.out xcmp_b.band_hold 1e9

* ---------------------------------------------------------------------------
* C: ramp generator, ramping and in reset
* ---------------------------------------------------------------------------
* Both from the ramp benches' bias (bias_gen at trim code 16), whose noise on
* IRAMP, VRS and VRS_AZ is counted with the ramp's. Ramping: C_int has no DC
* path, so a choke with a level shift from IRAMP to RAMP sets mid-span. At
* 10 TH it stays open down to 10 mHz, so IRAMP noise is integrated on C_int
* over the whole band, and X of every column floats. In reset the
* comparators hold X and the ramp sits at VRS_AZ.
Xbias_r line_high line_low line_low line_low line_low vrs_r vrs_az_r vb_op_r iramp_r vdd ramp_bias
Xramp_r iramp_r vrs_r vrs_az_r line_low line_high line_high vb_op_r ramp_r vdd 0 ramp_gen
Xload_r ramp_r ramp_load rx=1e12
Lfb_r   iramp_r shift_r 1e13
vsh_r   shift_r ramp_r dc 0.525 ac 0

Xbias_s line_high line_low line_low line_low line_low vrs_s vrs_az_s vb_op_s iramp_s vdd ramp_bias
Xramp_s iramp_s vrs_s vrs_az_s line_high line_low line_low vb_op_s ramp_s vdd 0 ramp_gen
vin_s   ramp_s load_s dc 0 ac 0
Xload_s load_s ramp_load rx=1

* The same ramping case from quiet references (3.2 uA with 10 Mohm, VRS
* through 1 kohm), printed apart so that ramp_gen's own share can be seen.
iramp_q vdd iramp_q 3.2u
Rramp_q vdd iramp_q 10meg
vrs_q   vrs_q 0 1.2
vrsaz_q vrs_az_q 0 1.184
iop_q   vdd vb_op_q 10u
XDop_q  vb_op_q vb_op_q 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xramp_q iramp_q vrs_q vrs_az_q line_low line_high line_high vb_op_q ramp_q vdd 0 ramp_gen
Xload_q ramp_q ramp_load rx=1e12
Lfb_q   iramp_q shift_q 1e13
vsh_q   shift_q ramp_q dc 0.525 ac 0

* ---------------------------------------------------------------------------
* D: column line with the sink
* ---------------------------------------------------------------------------
* The pixel is outside the column's noise, so its follower is a noiseless
* 10 kohm source (about 1/gm at 15 uA). Its select device, a fully-on
* g5v0d10v5, would read negative thermal noise. The line's resistors and the
* sink make noise, and PRE is off. The sink is biased as in the bank, from
* bias_gen over 14 mm of wire with the other 255 sinks on VBN and VCAS.
Xiref_d iref_d 0 board_iref
Xbias_d iref_d line_high line_low line_low line_low line_low vbn_d vcas_d tail_d cs_d vref_d
+       vrs_d vrs_az_d op_d iramp_d vdd 0 bias_gen
vgnd_d  iramp_d 0 1.2
Ctail_d tail_d 0 4p
Ccs_d   cs_d   0 4p
Cvref_d vref_d 0 8p
Cop_d   op_d   0 0.2p
Rwn_d   vbn_d  vbn_far_d  500
Rwc_d   vcas_d vcas_far_d 500
Cwn_d   vbn_far_d  0 2p
Cwc_d   vcas_far_d 0 2p
vbank_d bank_d 0 1.0
Xbank_d bank_d vbn_far_d vcas_far_d line_low 0 col_sink mult=255

vpix_d  pix_d 0 dc 1.4 ac 0
Rsf_d   pix_d far_d 10k noisy=0
Xline_d far_d chip_d column_line
Xbump_d chip_d col_d bump
Xsink_d col_d vbn_far_d vcas_far_d line_low 0 col_sink
Xcds_d  col_d ramp_d x_d col_cds
vramp_d ramp_d 0 1.184
Rx_d    x_d 0 1g noisy=0
Cwcol_d col_d 0 15f

* ---------------------------------------------------------------------------
* E: kT/C of one hold cap
* ---------------------------------------------------------------------------
vin_f  in_f 0 dc 0 ac 0
Rkt    in_f hold_f 1meg
XChold hold_f 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16

.control
set num_threads=1

* ---------------------------------------------------------------------------
* held levels from the bench biases
* ---------------------------------------------------------------------------
op
let vt = v(vb_tail)
let vc = v(vb_cs)
let vr = v(vref)
alter vbth_h dc = vt
alter vbch_h dc = vc
alter vrefh_h dc = vr

* ---------------------------------------------------------------------------
* gain at the trip point and C_X/Cs
* ---------------------------------------------------------------------------
* The preamplifier's gain from VREFH equals that from X. COL reaches the
* output through Cs/C_X, so the ratio of the two gains is C_X/Cs.
ac lin 1 10k 10k
let gain = abs(v(xcmp_b.out))
set gain_value = "$&gain"
alter vrefh_h acmag = 0
alter vcol_b acmag = 1
ac lin 1 10k 10k
let gain = abs(v(xcmp_b.out))
set gain_col_value = "$&gain"
alter vcol_b acmag = 0
alter vrefh_h acmag = 1

* ---------------------------------------------------------------------------
* A: auto-zero loop, noise left on X
* ---------------------------------------------------------------------------
noise v(x_a) vrefh_h dec 20 10k 10g
let total = onoise_total
set az_value = "$&total"

* ---------------------------------------------------------------------------
* B: comparator during the ramp, at its output
* ---------------------------------------------------------------------------
noise v(xcmp_b.out) vrefh_h dec 20 10k 10g
let total = onoise_total
set cmp_value = "$&total"

* ---------------------------------------------------------------------------
* C: ramp while ramping, in reset, and from quiet references
* ---------------------------------------------------------------------------
alter vsh_r acmag = 1
noise v(ramp_r) vsh_r dec 50 1 10g
setplot previous
set ramp_plot = $curplot
alter vsh_r acmag = 0

alter vin_s acmag = 1
noise v(ramp_s) vin_s dec 50 1 10g
setplot previous
set reset_plot = $curplot
alter vin_s acmag = 0

alter vsh_q acmag = 1
noise v(ramp_q) vsh_q dec 50 1 10g
setplot previous
set quiet_plot = $curplot
alter vsh_q acmag = 0

* ---------------------------------------------------------------------------
* D: column line at the pin
* ---------------------------------------------------------------------------
alter vpix_d acmag = 1
noise v(col_d) vpix_d dec 50 1 10g
setplot previous
set line_plot = $curplot
alter vpix_d acmag = 0

* ---------------------------------------------------------------------------
* E: kT/C of a hold cap, over all frequencies
* ---------------------------------------------------------------------------
alter vin_f acmag = 1
noise v(hold_f) vin_f dec 20 1 1t
let total = onoise_total
set ktc_value = "$&total"
alter vin_f acmag = 0

* ---------------------------------------------------------------------------
* A: held biases, share left on X when AZ opens
* ---------------------------------------------------------------------------
* A hold cap's kT/C is frozen when SMP opens, 100 ns before AZ opens. The
* auto-zero loop, close to a single pole, follows it by then except for
* exp(-2 pi f3db 100 ns) of its DC effect on X, and that remainder stays in
* the conversion.
ac dec 50 1k 1g
let loop_db = vdb(x_a)
meas ac loop_dc find loop_db at=1e3
let loop_edge = loop_dc - 3
meas ac f3db when loop_db=loop_edge fall=1
let unsettled = exp(-2*pi*f3db*100e-9)
meas ac gain_ref find vm(x_a) at=1e3
set unsettled_value = "$&unsettled"
set gain_ref_value = "$&gain_ref"
set f3db_value = "$&f3db"
alter vrefh_h acmag = 0
alter vbth_h acmag = 1
ac lin 1 1k 1k
let gain_tail = vm(x_a)
set gain_tail_value = "$&gain_tail"
alter vbth_h acmag = 0
alter vbch_h acmag = 1
ac lin 1 1k 1k
let gain_cs = vm(x_a)
set gain_cs_value = "$&gain_cs"
alter vbch_h acmag = 0
alter vrefh_h acmag = 1

* ---------------------------------------------------------------------------
* C, D: double-sampled spectra
* ---------------------------------------------------------------------------
* Each bin takes its mean power density times the exact integral of
* 4 sin^2(pi f T) over the bin, so the weight needs no fine grid where it
* oscillates. T is the time from AZ opening to the decision at each code.
setplot $ramp_plot
let hz       = real(frequency)
let bins     = length(hz) - 1
let f_lo     = hz[0,bins-1]
let f_hi     = hz[1,bins]
let psd_run  = onoise_spectrum^2
let psd_rst  = {$reset_plot}.onoise_spectrum^2
let psd_qt   = {$quiet_plot}.onoise_spectrum^2
let psd_col  = {$line_plot}.onoise_spectrum^2
let bin_run  = 0.5*(psd_run[0,bins-1] + psd_run[1,bins])
let bin_qt   = 0.5*(psd_qt[0,bins-1] + psd_qt[1,bins])
let bin_col  = 0.5*(psd_col[0,bins-1] + psd_col[1,bins])
let codes    = vector(3)
let codes[1] = 512
let codes[2] = 1023
let codes[0] = 4
let run_cds  = vector(3)
let qt_cds   = vector(3)
let col_cds  = vector(3)
let k = 0
while k < 3
  let span   = (704 + codes[k] - 504)*6.25e-9
  let weight = 2*(f_hi - f_lo) - (sin(2*pi*f_hi*span) - sin(2*pi*f_lo*span))/(pi*span)
  let run_cds[k] = 1e6*sqrt(mean(bin_run*weight)*bins)
  let qt_cds[k]  = 1e6*sqrt(mean(bin_qt*weight)*bins)
  let col_cds[k] = 1e6*sqrt(mean(bin_col*weight)*bins)
  let k = k + 1
end

* The AZ instant falls in reset and the decision while ramping. Above 1/T
* the two samples are independent, so the ramping spectrum stands for both
* only while the two modes carry the same noise there; both are printed.
let width   = (f_lo ge 100e3)*(f_hi - f_lo)
let bin_rst = 0.5*(psd_rst[0,bins-1] + psd_rst[1,bins])
let ramp_run_hf_uv   = 1e6*sqrt(mean(bin_run*width)*bins)
let ramp_reset_hf_uv = 1e6*sqrt(mean(bin_rst*width)*bins)

* ---------------------------------------------------------------------------
* terms referred to the input (uV rms)
* ---------------------------------------------------------------------------
* Cs and Cr are the same unit, so the ramp reaches the input at unity, and
* COL at unity by definition.
let gain           = $gain_value
let cx_over_cs     = $gain_value/$gain_col_value
let ktc_uv         = 1e6*$ktc_value
let az_x_uv        = 1e6*$az_value
let cmp_x_uv       = 1e6*$cmp_value/gain
let az_uv          = az_x_uv*cx_over_cs
let cmp_uv         = cmp_x_uv*cx_over_cs
let ramp_dark_uv   = run_cds[0]
let ramp_mid_uv    = run_cds[1]
let ramp_full_uv   = run_cds[2]
let ramp_uv        = vecmax(run_cds)
let ramp_quiet_uv  = vecmax(qt_cds)
let line_dark_uv   = col_cds[0]
let line_mid_uv    = col_cds[1]
let line_full_uv   = col_cds[2]
let line_uv        = vecmax(col_cds)
let unsettled      = $unsettled_value
let f3db_mhz       = $f3db_value/1e6
let gain_tail      = $gain_tail_value
let gain_cs        = $gain_cs_value
let gain_ref       = $gain_ref_value
let bias_x_uv      = ktc_uv*unsettled*sqrt(gain_tail^2 + gain_cs^2 + gain_ref^2)
let bias_uv        = bias_x_uv*cx_over_cs
let input_noise_uv = sqrt(az_uv^2 + cmp_uv^2 + ramp_uv^2 + line_uv^2 + bias_uv^2)
let quant_uv       = 1000/sqrt(12)
print gain cx_over_cs ktc_uv f3db_mhz unsettled gain_tail gain_cs gain_ref
print az_x_uv cmp_x_uv ramp_dark_uv ramp_mid_uv ramp_full_uv ramp_quiet_uv
print ramp_run_hf_uv ramp_reset_hf_uv line_dark_uv line_mid_uv line_full_uv
print az_uv cmp_uv ramp_uv line_uv bias_uv input_noise_uv quant_uv
.endc
.end
