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

* loads: ramp generator input and the sampled bias nets of eight columns
Vramp  iramp 0 1.2
Cvref  vref 0 8p
Ctail  vb_tail 0 4p
Ccs    vb_cs 0 4p

Xbias  iref trim4 trim_lo trim_lo trim_lo trim_lo vbn vcas vb_tail vb_cs vref vrs vrs_az vb_op iramp vdd 0 bias_gen

* Loop break at the error amplifier's gate. The block's gate lead (Rbreak)
* is opened below, the inductor keeps the DC path and the capacitor injects
* the test signal.
Lbreak xbias.in_drain xbias.sense 1e9
Cinj   inject xbias.sense 1
Vinj   inject 0 dc 0 ac 1

.control
set num_threads=1
save v(xbias.in_drain) v(xbias.sense)
alter @r.xbias.xrbreak.x0.rbody[resistance] = 1e15
alter @r.xbias.xrbreak.x0.rhead[resistance] = 1e15
let worst = vector(3)
let worst[0] = 360

* with and without the pin's own capacitance; the worse margin is kept
foreach cload 5p 1f
  alter cpin c = $cload
  ac dec 40 10 1g
  let loop = -v(xbias.in_drain)/v(xbias.sense)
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
  let margin = 180 + p0
  if margin < worst[0]
    let worst[0] = margin
    let worst[1] = f0
    let worst[2] = loop_db[0]
  end
  let worst = worst
end
let phase_margin_deg = worst[0]
let unity_gain_mhz = worst[1]/1e6
let dc_gain_db = worst[2]
print phase_margin_deg unity_gain_mhz dc_gain_db
.endc
.end
