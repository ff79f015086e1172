* ac.sp  observe bandwidth from a 1 kOhm-driven input to the pad

.include spice/rt_core.sp
.include spice/rt_leaves.sp
.param vin=0.8
* KLU solves the matrix: the same bandwidth to every printed digit in a quarter
* of the CPU time (ss_cold)
.option klu

* ------------------------------------------------------------------------------
* Supplies and enables
* ------------------------------------------------------------------------------
Vdd     vddh  0     {vdd}
Vl      vddl  0     {vddl}
Rch0    vddl  ch0   1k
Rbuf    vddl  ben   1k
Rch1    ch1   0     1k
Rch2    ch2   0     1k
Rch3    ch3   0     1k
Rfrc    frc   0     1k

* ------------------------------------------------------------------------------
* Inputs and tester load
* ------------------------------------------------------------------------------
Vsrc    src   0     dc {vin} ac 1
Rs0     src   in0   1k
Vs1     s1    0     0.1
Rs1     s1    in1   1k
Vs2     s2    0     0.1
Rs2     s2    in2   1k
Vs3     s3    0     0.1
Rs3     s3    in3   1k
Cload   pad   0     30p
Rload   pad   0     100k

Xdut    in0 in1 in2 in3 pad ch0 ch1 ch2 ch3 ben frc vddh vddl 0 rt_core

.control
set num_threads=1
* The operating point comes from a transient run with the supplies ramped over
* 5 us (optran), because Newton's iterations on the core do not converge reliably.
* reset drops the optran setting, so it is given again after each one; without it
* ngspice tried gmin and source stepping first, and at ss_cold spent minutes there.
let worst = 1e12
let flattest = 1e12
foreach level 0.1 0.8 1.5
  alterparam vin=$level
  reset
  optran 0 0 0 10n 20u 5u
  ac dec 40 10k 1g
  let gain = db(v(pad)/v(src))
  let low = gain[0]
  let rel = gain - low
  meas ac f3 when rel=-3 fall=1
  meas ac peak max rel
  let bwm = f3/1e6
  echo "bw_at_$level = $&bwm MHz, peaking $&peak dB, gain at 10 kHz $&low dB"
  if low < flattest
    let flattest = low
  end
  if bwm < worst
    let worst = bwm
  end
  if $level = 0.1
    echo "bw_low_mhz = $&bwm"
  end
end
echo "bw_mhz = $&worst"
echo "dc_gain_db = $&flattest"
.endc
.end
