iref_stb: loop gain of the regulated IREF input
* ---------------------------------------------------------------------------
* iref_stb.sp: IREF regulation loop gain and phase margin
* ---------------------------------------------------------------------------
.include ../analog/bias_gen.spice
.include lib/supply.spice

* supply
Vdd    vdd_board 0 {vdd}
Xfeed  vdd_board vdd board_feed

* Board source (2 pF) plus the pin's stated maximum capacitance of 5 pF
* (pad, ESD and bond wire).
Xiref  iref 0 board_iref
Cpin   iref 0 5p

* trim code 16 from tie cells
Vlog    vlog 0 {vdd}
Xtie_hi 0 0 vlog vlog trim4 tie_lo_unused sky130_fd_sc_hd__conb_1
Xtie_lo 0 0 vlog vlog tie_hi_unused trim_lo sky130_fd_sc_hd__conb_1

* Loads: ramp generator virtual ground, hold capacitors of 256 columns.
* The lines carry 130 pF with SMP high and 2 pF of wire with SMP low.
Vramp  iramp 0 1.2
Cvref  vref 0 130p
Ctail  vb_tail 0 130p
Ccs    vb_cs 0 130p

Xbias  iref trim4 trim_lo trim_lo trim_lo trim_lo vbn vcas vb_tail vb_cs vref vrs vrs_az vb_op iramp vdd 0 bias_gen

* Loop breaks. The block's gate leads (Rbreak in the reference input, the
* servo leads of the line drivers) are opened below; each inductor keeps
* the DC path and each capacitor injects the test signal.
Lbreak xbias.in_drain xbias.sense      1e9
Cinj   inject         xbias.sense      1
Vinj   inject 0 dc 0 ac 1
Ltail  xbias.tail_rep xbias.tail_sense 1e9
Ctail_inj tail_inj    xbias.tail_sense 1
Vtail  tail_inj 0 dc 0 ac 1
Lcs    xbias.cs_rep   xbias.cs_sense   1e9
Ccs_inj cs_inj        xbias.cs_sense   1
Vcs    cs_inj 0 dc 0 ac 1
Lvref  xbias.vref_rep xbias.vref_sense 1e9
Cvref_inj vref_inj    xbias.vref_sense 1
Vvref  vref_inj 0 dc 0 ac 1

* Known loop for the probe: two stages, A0 = 100, poles at 100 kHz and
* 20 MHz, closed through the same inductor and injection capacitor.
Gk1    0 k1 ksense 0 1m
Rk1    k1 0 100k
Ck1    k1 0 15.915p
Gk2    k2 0 k1 0 1m
Rk2    k2 0 1k
Ck2    k2 0 7.9577p
Lk     k2 ksense 1e9
Ck     kinj ksense 1
Vk     kinj 0 dc 0 ac 1

.control
set num_threads=1
save v(xbias.in_drain) v(xbias.sense) v(xbias.tail_rep) v(xbias.tail_sense) v(xbias.cs_rep) v(xbias.cs_sense) v(xbias.vref_rep) v(xbias.vref_sense) v(k2) v(ksense)
alter @r.xbias.xrbreak.x0.rbody[resistance] = 1e15
alter @r.xbias.xrbreak.x0.rhead[resistance] = 1e15
alter @r.xbias.xrtail_lead.x0.rbody[resistance] = 1e15
alter @r.xbias.xrtail_lead.x0.rhead[resistance] = 1e15
alter @r.xbias.xrcs_lead.x0.rbody[resistance] = 1e15
alter @r.xbias.xrcs_lead.x0.rhead[resistance] = 1e15
alter @r.xbias.xrvref_lead.x0.rbody[resistance] = 1e15
alter @r.xbias.xrvref_lead.x0.rhead[resistance] = 1e15

* ---------------------------------------------------------------------------
* Margins at the largest and smallest pin and line capacitances
* ---------------------------------------------------------------------------
* cases: reference input, tail, cs and VREF servos, known loop
let margins = vector(12)
let crossings = vector(12)
let gains = vector(12)
let case = 0
foreach cload 5p 1f
  alter cpin c = $cload
  if case > 0
    alter cvref c = 2p
    alter ctail c = 2p
    alter ccs c = 2p
  end
  ac dec 40 10 1g
  let loop_case = 0
  while loop_case < 5
    if loop_case = 0
      let loop = -v(xbias.in_drain)/v(xbias.sense)
    end
    if loop_case = 1
      let loop = -v(xbias.tail_rep)/v(xbias.tail_sense)
    end
    if loop_case = 2
      let loop = -v(xbias.cs_rep)/v(xbias.cs_sense)
    end
    if loop_case = 3
      let loop = -v(xbias.vref_rep)/v(xbias.vref_sense)
    end
    if loop_case = 4
      let loop = -v(k2)/v(ksense)
    end
    let loop_db = db(loop)
    let loop_deg = cph(loop)*180/pi
    let hz = real(frequency)

    * first fall through 0 dB, interpolated
    let k = 1
    let found = 0
    while k < length(loop_db)
      if found = 0
        if loop_db[k] <= 0
          let t = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
          let f0 = hz[k-1]*(hz[k]/hz[k-1])^t
          let p0 = loop_deg[k-1] + t*(loop_deg[k] - loop_deg[k-1])
          let found = 1
        end
      end
      let k = k + 1
    end
    if found = 0
      echo "loop gain never falls through 0 dB"
      quit 1
    end
    let margins[case] = 180 + p0
    let crossings[case] = f0
    let gains[case] = loop_db[0]
    let case = case + 1
    let loop_case = loop_case + 1
  end
end

* the reference input at both pin capacitances
let phase_margin_5p_deg = margins[0]
let phase_margin_0p_deg = margins[5]
let phase_margin_deg = min(margins[0], margins[5])
let unity_gain_mhz = crossings[0]/1e6
let dc_gain_db = gains[0]
print phase_margin_deg phase_margin_5p_deg phase_margin_0p_deg unity_gain_mhz dc_gain_db

* line servos
let tail_margin_deg = min(margins[1], margins[6])
let cs_margin_deg = min(margins[2], margins[7])
let vref_margin_deg = min(margins[3], margins[8])
let servo_margin_deg = min(tail_margin_deg, min(cs_margin_deg, vref_margin_deg))
let tail_unity_mhz = crossings[1]/1e6
let cs_unity_mhz = crossings[2]/1e6
let vref_unity_mhz = crossings[3]/1e6
print tail_margin_deg cs_margin_deg vref_margin_deg servo_margin_deg tail_unity_mhz cs_unity_mhz vref_unity_mhz

* probe check against the closed-form margin of the known loop
let a0 = 100
let w1 = 2*pi*100e3
let w2 = 2*pi*20e6
let qa = 1/(w1^2*w2^2)
let qb = 1/w1^2 + 1/w2^2
let qc = 1 - a0^2
let wu = sqrt((-qb + sqrt(qb^2 - 4*qa*qc))/(2*qa))
let probe_expected_deg = 180 - (atan(wu/w1) + atan(wu/w2))*180/pi
let probe_measured_deg = margins[4]
let probe_error_deg = probe_measured_deg - probe_expected_deg
print probe_expected_deg probe_measured_deg probe_error_deg

* A probe that misreads the known loop by more than 0.5 deg voids the margins.
if abs(probe_error_deg) > 0.5
  let phase_margin_deg = 0
  let servo_margin_deg = 0
end
print phase_margin_deg servo_margin_deg
.endc
.end
