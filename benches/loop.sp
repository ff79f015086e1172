rein-tap buffer loop gain by injection at the feedback
* ==============================================================================
* loop.sp  buffer loop gain and phase margin into the pad
* ==============================================================================

.include spice/rt_bias.sp
.include spice/rt_buffer.sp
.include spice/rt_pad.sp

.param vin=0.8

* ------------------------------------------------------------------------------
* Supplies and logic
* ------------------------------------------------------------------------------

Vdd      vddh   0      {vdd}
Ven      en_s   0      {vdd}
Venb     enb_s  0      0
Ren      en_s   en     1k
Renb     enb_s  en_b   1k
Vfsw     fsw_s  0      0
Rfsw     fsw_s  fsw    1k

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* No vmid here: the keeper reference runs from vddh
Xbias    vddh 0 ibuf ivmid vddh vkeep rt_bias
Rvmid    vddh   ivmid  100k

Vin      in_s   0      {vin}
Rin      in_s   bus    1k
Xbuf     vddh 0 bus inn outi en en_b ibuf rt_buffer
Xpad     vddh 0 outi pad bus fsw rt_pad

* tester
Cpad     pad    0      30p
Rpad     pad    0      100k

* Voltage injection in series with the feedback. The loop stays closed at DC.
* outi also drives rt_pad, but on the source's low-impedance side, and inn's side
* sees only a gate, so -v(outi)/v(inn) is the loop gain.
Vinj     inn    outi   dc 0 ac 1

.control
set num_threads=1
* The operating point comes from a transient run with the supply ramped over
* 5 us (optran), because Newton's iterations on the buffer do not converge reliably
optran 0 0 0 10n 20u 5u
let worst_pm = 1000
let worst_ugf = 1e12
foreach level 0.1 0.8 1.5
  alterparam vin=$level
  reset
  ac dec 100 1 1e9
  let loop  = -v(outi)/v(inn)
  let mag   = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac mag_dc find mag at=10
  meas ac f_cross when mag=0
  meas ac phase_cross find phase when mag=0
  let pm  = phase_cross+180
  let ugf = f_cross/1e6
  echo "loop_at_$level = $&pm deg, $&ugf MHz, $&mag_dc dB"
  if pm < worst_pm
    let worst_pm = pm
  end
  if ugf < worst_ugf
    let worst_ugf = ugf
  end
  if $level = 0.1
    echo "pm_low_deg = $&pm"
    echo "gain_low_db = $&mag_dc"
  end
end
echo "pm_deg = $&worst_pm"
echo "ugf_mhz = $&worst_ugf"
.endc

.end
