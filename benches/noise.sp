noise: input-referred column noise, an ESTIMATE from .noise plus computed kT/C
* ---------------------------------------------------------------------------
* noise.sp: spectra and transfers of each phase for the noise estimate
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so each phase is taken apart: .noise gives the spectrum that the
* phase sees and .ac of the same circuit gives the complex transfer to what
* the phase keeps. The deck writes both into the run folder, and
* tools/noise.py weights, integrates and combines them.
*
* The res_high_po resistors of ramp_gen and bias_gen make noise here, and no
* res_xhigh_po lies in these paths. The only g5v0d10v5 devices in them are
* the saturated cascodes of the sink and of bias_gen's VBN and VCAS branches,
* and the sink's PRE device, which is off.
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

* A hold cap keeps a frozen sample once SMP opens, with no noise of its own
* after that, so the comparators take the held biases from noiseless
* sources at the bench biases' levels. Their kT/C is the bias term.
vbth_h  vbth  0 dc 0.7 ac 0
vbch_h  vbch  0 dc 0.7 ac 0
vrefh_h vrefh 0 dc 0.9 ac 0

* ---------------------------------------------------------------------------
* A: auto-zero loop
* ---------------------------------------------------------------------------
* OTA in unity feedback through the AZ switch, with Cs, Cr and the wire on X.
* COL and RAMP are ideal here: their noise is taken in C and D and reaches X
* through the transfers of this circuit.
vcol_a  col_a  0 dc 1.0   ac 0
vramp_a ramp_a 0 dc 1.184 ac 0
Xcds_a  col_a ramp_a x_a col_cds
Cwx_a   x_a 0 2f
Xcmp_a  x_a vrefh vbth vbch line_high line_low cmpo_a vdd 0 col_cmp
XLp_a   latb_a cmpo_a vlog vlog sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn_a   latb_a cmpo_a 0    0    sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* ---------------------------------------------------------------------------
* B: comparator during the ramp
* ---------------------------------------------------------------------------
* Open loop at the trip point. Chokes close the auto-zero paths at DC only,
* so the operating point is the one that auto-zero leaves. At 1 PH they stay
* open against the 0.4 pF of X down to well below 1 Hz, so X floats on its
* capacitive divider over the whole sweep, as it does for the 7.6 us of the
* conversion.
vcol_b  col_b  0 dc 1.0   ac 0
vramp_b ramp_b 0 dc 1.184 ac 0
Xcds_b  col_b ramp_b x_b col_cds
Cwx_b   x_b 0 2f
Xcmp_b  x_b vrefh vbth vbch line_low line_high cmpo_b vdd 0 col_cmp
XLp_b   latb_b cmpo_b vlog vlog sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn_b   latb_b cmpo_b 0    0    sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Lx_b    xcmp_b.out x_b              1e15
Lg_b    xcmp_b.cs  xcmp_b.gate      1e15
Lh_b    xcmp_b.out xcmp_b.hold      1e15
Lz_b    xcmp_b.out xcmp_b.band_hold 1e15

* ---------------------------------------------------------------------------
* C: ramp generator, ramping and in reset
* ---------------------------------------------------------------------------
* Ramping: VRS, VRS_AZ and VB_OP come from the ramp benches' bias (bias_gen
* at trim code 16), and IRAMP from a noiseless source, because its noise is
* weighted over the integration window from its own spectrum (C3). C_int has
* no DC path, so a 10 TH choke with a level shift from IRAMP to RAMP sets
* mid-span, and it stays open down to 10 mHz. X of every column floats.
Xbias_r line_high line_low line_low line_low line_low vrs_r vrs_az_r vb_op_r iramp_sink_r vdd ramp_bias
vsink_r iramp_sink_r 0 1.2
iramp_r vdd iramp_r dc 3.2u ac 0
Xramp_r iramp_r vrs_r vrs_az_r line_low line_high line_high vb_op_r ramp_r vdd 0 ramp_gen
Xload_r ramp_r ramp_load rx=1e12
Lfb_r   iramp_r shift_r 1e13
vsh_r   shift_r ramp_r dc 0.525 ac 0

* In reset the comparators hold X and the ramp sits at VRS_AZ, with IRAMP
* flowing through the reset switch.
Xbias_s line_high line_low line_low line_low line_low vrs_s vrs_az_s vb_op_s iramp_s vdd ramp_bias
Xramp_s iramp_s vrs_s vrs_az_s line_high line_low line_low vb_op_s ramp_s vdd 0 ramp_gen
vin_s   ramp_s load_s dc 0 ac 0
Xload_s load_s ramp_load rx=1

* C3: the trimmed ramp current into a virtual ground at the ramp's level,
* read as a voltage of 1 V per A.
vsink_c iramp_sink_c 0 dc 1.2 ac 0
Xbias_c line_high line_low line_low line_low line_low vrs_c vrs_az_c vb_op_c iramp_sink_c vdd ramp_bias
hsense  iramp_sense 0 vsink_c 1

* ---------------------------------------------------------------------------
* D: column line with the sink
* ---------------------------------------------------------------------------
* The pixel is outside the column's noise, so its follower is a noiseless
* 10 kohm source (about 1/gm at 15 uA). Its select device, a fully-on
* g5v0d10v5, would read negative thermal noise. The line's resistors and the
* sink make noise, and PRE is off. The sink is biased as in the bank, from
* bias_gen over 14 mm of wire with the other 255 sinks on VBN and VCAS, and
* its gates are held, as from count 200 to the end of the row.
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
Xbank_d bank_d vbn_far_d vcas_far_d line_low line_high vdd 0 col_sink mult=255

vpix_d  pix_d 0 dc 1.4 ac 0
Rsf_d   pix_d far_d 10k noisy=0
Xline_d far_d chip_d column_line
Xbump_d chip_d col_d bump
Xsink_d col_d vbn_far_d vcas_far_d line_low line_low vdd 0 col_sink
Xcds_d  col_d ramp_d x_d col_cds
vramp_d ramp_d 0 1.184
Rx_d    x_d 0 1g noisy=0
Cwcol_d col_d 0 15f

* The held gates keep the levels of VBN and VCAS, which chokes set at DC
* only. The currents drive them for their transfers to COL.
Lvbn_d  vbn_far_d  xsink_d.vbn_hold  1e15
Lvcas_d vcas_far_d xsink_d.vcas_hold 1e15
ivbn_d  0 xsink_d.vbn_hold  dc 0 ac 0
ivcas_d 0 xsink_d.vcas_hold dc 0 ac 0

* ---------------------------------------------------------------------------
* F: sink gates while they sample VBN and VCAS
* ---------------------------------------------------------------------------
* The other sinks sample too, as they do until count 200, so VBN and VCAS
* carry the hold caps of all 256.
vcol_f  col_f 0 dc 1.0 ac 0
Xsink_f col_f vbn_far_d vcas_far_d line_low line_high vdd 0 col_sink

* ---------------------------------------------------------------------------
* E: kT/C of one hold cap
* ---------------------------------------------------------------------------
vin_f  in_f 0 dc 0 ac 0
Rkt    in_f hold_f 1meg
XChold hold_f 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
* A, B: transfers to X at the auto-zero instant and to the output at the decision
* ---------------------------------------------------------------------------
alter vcol_a acmag = 1
alter vcol_b acmag = 1
ac dec 50 1 10g
let h = v(x_a)
wrdata az_col.txt h
let h = v(xcmp_b.out)
wrdata dec_col.txt h
alter vcol_a acmag = 0
alter vcol_b acmag = 0

alter vramp_a acmag = 1
alter vramp_b acmag = 1
ac dec 50 1 10g
let h = v(x_a)
wrdata az_ramp.txt h
let h = v(xcmp_b.out)
wrdata dec_ramp.txt h
alter vramp_a acmag = 0
alter vramp_b acmag = 0

alter vrefh_h acmag = 1
ac dec 50 1 10g
let h = v(x_a)
wrdata az_ref.txt h
let h = v(xcmp_b.out)
wrdata dec_ref.txt h
alter vrefh_h acmag = 0

alter vbth_h acmag = 1
ac dec 50 1 10g
let h = v(x_a)
wrdata az_tail.txt h
alter vbth_h acmag = 0

alter vbch_h acmag = 1
ac dec 50 1 10g
let h = v(x_a)
wrdata az_cs.txt h
alter vbch_h acmag = 0

* ---------------------------------------------------------------------------
* C: RAMP per unit of IRAMP while ramping (sets C_int)
* ---------------------------------------------------------------------------
alter iramp_r acmag = 1
ac dec 50 1 10g
let h = v(ramp_r)
wrdata ramp_zi.txt h
alter iramp_r acmag = 0

* ---------------------------------------------------------------------------
* A: auto-zero sample left on X
* ---------------------------------------------------------------------------
alter vrefh_h acmag = 1
noise v(x_a) vrefh_h dec 50 1 10g
setplot previous
wrdata az_x.txt onoise_spectrum
setplot previous

* ---------------------------------------------------------------------------
* B: comparator during the ramp, at its output
* ---------------------------------------------------------------------------
noise v(xcmp_b.out) vrefh_h dec 50 1 10g
setplot previous
wrdata cmp_out.txt onoise_spectrum
setplot previous
alter vrefh_h acmag = 0

* ---------------------------------------------------------------------------
* C: ramp voltage while ramping and in reset, ramp current
* ---------------------------------------------------------------------------
alter vsh_r acmag = 1
noise v(ramp_r) vsh_r dec 50 1 10g
setplot previous
wrdata ramp_run.txt onoise_spectrum
setplot previous
alter vsh_r acmag = 0

alter vin_s acmag = 1
noise v(ramp_s) vin_s dec 50 1 10g
setplot previous
wrdata ramp_reset.txt onoise_spectrum
setplot previous
alter vin_s acmag = 0

alter vsink_c acmag = 1
noise v(iramp_sense) vsink_c dec 50 1 10g
setplot previous
wrdata iramp.txt onoise_spectrum
setplot previous
alter vsink_c acmag = 0

* ---------------------------------------------------------------------------
* D: column line at the pin
* ---------------------------------------------------------------------------
alter vpix_d acmag = 1
noise v(col_d) vpix_d dec 50 1 10g
setplot previous
wrdata col.txt onoise_spectrum
setplot previous
alter vpix_d acmag = 0

* ---------------------------------------------------------------------------
* D, F: held sink gates to COL, and the samples frozen on them
* ---------------------------------------------------------------------------
alter ivbn_d acmag = 1
ac dec 50 1 10g
let h = v(col_d)
wrdata hold_vbn_col.txt h
let h = v(xsink_d.vbn_hold)
wrdata hold_vbn_gate.txt h
alter ivbn_d acmag = 0

alter ivcas_d acmag = 1
ac dec 50 1 10g
let h = v(col_d)
wrdata hold_vcas_col.txt h
let h = v(xsink_d.vcas_hold)
wrdata hold_vcas_gate.txt h
alter ivcas_d acmag = 0

noise v(xsink_f.vbn_hold) vcol_f dec 20 1 1t
setplot previous
wrdata hold_vbn_sample.txt onoise_spectrum
setplot previous

noise v(xsink_f.vcas_hold) vcol_f dec 20 1 1t
setplot previous
wrdata hold_vcas_sample.txt onoise_spectrum
setplot previous

* ---------------------------------------------------------------------------
* E: kT/C of a hold cap, over all frequencies
* ---------------------------------------------------------------------------
alter vin_f acmag = 1
noise v(hold_f) vin_f dec 20 1 1t
setplot previous
wrdata ktc.txt onoise_spectrum
setplot previous
alter vin_f acmag = 0
.endc
.end
