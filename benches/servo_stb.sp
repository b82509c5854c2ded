servo_stb: loop gain of the bias_gen line servos with 256 columns' hold caps
* ---------------------------------------------------------------------------
* servo_stb.sp: VB_TAIL, VB_CS and VREF servo phase margins
* ---------------------------------------------------------------------------
.include ../analog/bias_gen.spice
.include ../analog/col_sbias.spice
.include lib/supply.spice

.param n_lead = 1
.param n_cols = 256

* ---------------------------------------------------------------------------
* supply, reference, trim code 16
* ---------------------------------------------------------------------------
Vdd     vdd_board 0 {vdd}
Xfeed   vdd_board vdd board_feed

Xiref   iref 0 board_iref
Cpin    iref 0 5p

Vlog    vlog 0 {vdd}
Xtie_hi 0 0 vlog vlog trim4 tie_lo_unused sky130_fd_sc_hd__conb_1
Xtie_lo 0 0 vlog vlog tie_hi_unused trim_lo sky130_fd_sc_hd__conb_1

* ramp amplifier virtual ground
Vramp   iramp 0 1.2

Xbias   iref trim4 trim_lo trim_lo trim_lo trim_lo vbn vcas vb_tail vb_cs vref vrs vrs_az vb_op iramp vdd 0 bias_gen

* ---------------------------------------------------------------------------
* lines across the bank, hold caps of every column with SMP high
* ---------------------------------------------------------------------------
Rline_tail vb_tail vb_tail_far 500
Rline_cs   vb_cs   vb_cs_far   500
Rline_vref vref    vref_far    500
Cline_tail vb_tail_far 0 2p
Cline_cs   vb_cs_far   0 2p
Cline_vref vref_far    0 2p

Xtie_smp 0 0 vlog vlog smpb smp sky130_fd_sc_hd__conb_1
Xhold    vb_tail_far vb_cs_far vref_far smp smpb vbth vbch vrefh vdd 0 col_sbias mult={n_cols}

* ---------------------------------------------------------------------------
* loop breaks at the servo gate leads
* ---------------------------------------------------------------------------
* Each lead resistor of the block is opened below and replaced by a copy of
* the same kit resistor in series with a voltage injection source, with a
* current injection source on the driving side. Both sources carry no DC,
* so the operating point does not move.
XRtail_lead tail_drive xbias.tail_rep 0 sky130_fd_pr__res_high_po_0p35 l=4 mult={n_lead} m={n_lead}
Vtail_inj   xbias.tail_sense tail_drive dc 0 ac 0
Itail_inj   0 tail_drive dc 0 ac 0
XRcs_lead   cs_drive xbias.cs_rep 0 sky130_fd_pr__res_high_po_0p35 l=4 mult={n_lead} m={n_lead}
Vcs_inj     xbias.cs_sense cs_drive dc 0 ac 0
Ics_inj     0 cs_drive dc 0 ac 0
XRvref_lead vref_drive xbias.vref_rep 0 sky130_fd_pr__res_high_po_0p35 l=4 mult={n_lead} m={n_lead}
Vvref_inj   xbias.vref_sense vref_drive dc 0 ac 0
Ivref_inj   0 vref_drive dc 0 ac 0

* ---------------------------------------------------------------------------
* known loop for the probe
* ---------------------------------------------------------------------------
* DC gain 150, poles at 100 kHz and 20 MHz, 50 kohm out of the driver into
* 100 kohm of load. The source and load impedances are of the same order
* on purpose, so neither injection alone reads the loop right and the
* combination must.
Gk1     0 k1 kload 0 1m
Rk1     k1 0 150k
Ck1     k1 0 10.610p
Gk2     k2 0 k1 0 1m
Rk2     k2 0 1k
Ck2     k2 0 7.9577p
Ek      kout 0 k2 0 1
Rk_out  kout kdrive 50k
Rk_load kload 0 100k
Vk_inj  kload kdrive dc 0 ac 0
Ik_inj  0 kdrive dc 0 ac 0

.control
set num_threads=1
save v(vb_tail) v(vb_cs) v(vref) v(tail_drive) v(xbias.tail_sense) v(cs_drive) v(xbias.cs_sense) v(vref_drive) v(xbias.vref_sense) v(kdrive) v(kload) i(vtail_inj) i(vcs_inj) i(vvref_inj) i(vk_inj)

* ---------------------------------------------------------------------------
* operating point with the block's own leads, then broken
* ---------------------------------------------------------------------------
op
let closed_tail = v(vb_tail)
let closed_cs = v(vb_cs)
let closed_vref = v(vref)
set closed_plot = $curplot

alter @r.xbias.xrtail_lead.x0.rbody[resistance] = 1e15
alter @r.xbias.xrtail_lead.x0.rhead[resistance] = 1e15
alter @r.xbias.xrcs_lead.x0.rbody[resistance] = 1e15
alter @r.xbias.xrcs_lead.x0.rhead[resistance] = 1e15
alter @r.xbias.xrvref_lead.x0.rbody[resistance] = 1e15
alter @r.xbias.xrvref_lead.x0.rhead[resistance] = 1e15
op
let vb_tail_v = v(vb_tail)
let vb_cs_v = v(vb_cs)
let vref_v = v(vref)
let shift_tail = abs(vb_tail_v - {$closed_plot}.closed_tail)
let shift_cs = abs(vb_cs_v - {$closed_plot}.closed_cs)
let shift_vref = abs(vref_v - {$closed_plot}.closed_vref)
let break_shift_mv = 1e3*max(shift_tail, max(shift_cs, shift_vref))
print vb_tail_v vb_cs_v vref_v break_shift_mv

* A break that moves a line by more than 0.1 mV is not the same circuit.
if break_shift_mv > 0.1
  echo "the loop breaks move the operating point"
  quit 1
end

* ---------------------------------------------------------------------------
* Middlebrook double injection, one loop at a time
* ---------------------------------------------------------------------------
* cases: tail, cs, vref servos, known loop. The bookkeeping lives in the
* const plot, which every analysis plot can see.
setplot const
let margins = vector(4)
let crossings = vector(4)
let gains = vector(4)
let case = 0
foreach loop_name tail cs vref k
  alter @v{$loop_name}_inj[acmag] = 1
  alter @i{$loop_name}_inj[acmag] = 0
  ac dec 40 10 1g
  if case = 0
    let tv = -v(tail_drive)/v(xbias.tail_sense)
  end
  if case = 1
    let tv = -v(cs_drive)/v(xbias.cs_sense)
  end
  if case = 2
    let tv = -v(vref_drive)/v(xbias.vref_sense)
  end
  if case = 3
    let tv = -v(kdrive)/v(kload)
  end
  set voltage_plot = $curplot

  alter @v{$loop_name}_inj[acmag] = 0
  alter @i{$loop_name}_inj[acmag] = 1
  ac dec 40 10 1g
  if case = 0
    let load_current = -i(vtail_inj)
  end
  if case = 1
    let load_current = -i(vcs_inj)
  end
  if case = 2
    let load_current = -i(vvref_inj)
  end
  if case = 3
    let load_current = -i(vk_inj)
  end
  let ti = 1/load_current - 1
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  alter @i{$loop_name}_inj[acmag] = 0

  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  let hz = real(frequency)

  * Negative feedback has no phase at DC: refer the phase to it, and refuse
  * a loop whose DC phase is far from it.
  let turns = floor((loop_deg[0] + 180)/360)
  let loop_deg = loop_deg - 360*turns
  if abs(loop_deg[0]) > 45
    echo "loop $loop_name is not negative feedback at DC"
    quit 1
  end
  if loop_db[0] <= 0
    echo "loop $loop_name has no gain at DC"
    quit 1
  end

  * least margin over every pass through 0 dB, interpolated
  let k = 1
  let found = 0
  let worst = 360
  let f_first = 0
  while k < length(loop_db)
    if loop_db[k-1]*loop_db[k] <= 0
      if loop_db[k-1] <> loop_db[k]
        let t = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
        let f0 = hz[k-1]*(hz[k]/hz[k-1])^t
        let p0 = loop_deg[k-1] + t*(loop_deg[k] - loop_deg[k-1])
        if 180 + p0 < worst
          let worst = 180 + p0
        end
        if found = 0
          let f_first = f0
        end
        let found = found + 1
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "loop $loop_name never falls through 0 dB"
    quit 1
  end
  let margins[case] = worst
  let crossings[case] = f_first
  let gains[case] = loop_db[0]
  let case = case + 1
end

* ---------------------------------------------------------------------------
* probe check against the closed-form margin of the known loop
* ---------------------------------------------------------------------------
let a0 = 150*100/(100 + 50)
let w1 = 2*pi*100e3
let w2 = 2*pi*20e6
let qa = 1/(w1^2*w2^2)
let qb = 1/w1^2 + 1/w2^2
let qc = 1 - a0^2
let wu = sqrt((-qb + sqrt(qb^2 - 4*qa*qc))/(2*qa))
let probe_expected_deg = 180 - (atan(wu/w1) + atan(wu/w2))*180/pi
let probe_measured_deg = margins[3]
let probe_error_deg = probe_measured_deg - probe_expected_deg
print probe_expected_deg probe_measured_deg probe_error_deg

* A probe that misreads the known loop voids the run.
if abs(probe_error_deg) > 0.5
  echo "probe misreads the known loop"
  quit 1
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
let vb_tail_pm_deg = margins[0]
let vb_cs_pm_deg = margins[1]
let vref_pm_deg = margins[2]
let phase_margin_deg = min(margins[0], min(margins[1], margins[2]))
let vb_tail_ugf_mhz = crossings[0]/1e6
let vb_cs_ugf_mhz = crossings[1]/1e6
let vref_ugf_mhz = crossings[2]/1e6
let vb_tail_dc_gain_db = gains[0]
let vb_cs_dc_gain_db = gains[1]
let vref_dc_gain_db = gains[2]
print vb_tail_pm_deg vb_cs_pm_deg vref_pm_deg phase_margin_deg
print vb_tail_ugf_mhz vb_cs_ugf_mhz vref_ugf_mhz
print vb_tail_dc_gain_db vb_cs_dc_gain_db vref_dc_gain_db
.endc
.end
