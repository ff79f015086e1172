rein-tap buffer loop gain, loop broken at the feedback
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
Vfswb    fswb_s 0      {vdd}
Rfsw     fsw_s  fsw    1k
Rfswb    fswb_s fsw_b  1k

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

Xbias    vddh 0 ibuf ivmid rt_bias
Rvmid    vddh   ivmid  100k

Vin      in_s   0      {vin}
Rin      in_s   bus    1k
Xbuf     vddh 0 bus inn outi en en_b ibuf rt_buffer
Xpad     vddh 0 outi pad bus fsw fsw_b rt_pad

* tester
Cpad     pad    0      30p
Rpad     pad    0      100k

* The inductor closes the loop at DC only and the capacitor injects the test
* signal at inn, so above a few hertz the loop is open at the feedback.
Lbreak   outi   inn    1e9
Cbreak   inn    inj    1
Vinj     inj    0      dc 0 ac 1

.control
set num_threads=1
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
