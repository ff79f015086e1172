rein-tap model check: core AC from a 1 kOhm-driven input to the pad
* ==============================================================================
* core_ac.sp  extracted core's response at three levels, as in the ac bench
* ==============================================================================

.include @header@
.include @netlist@
.include @root@/spice/rt_core.sp

* KLU gives the same response as the default solver, at ss_cold in a quarter of the time
.option klu

.param vin=0.8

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
set wr_singlescale
set wr_vecnames
option numdgt=12

* optran as in the ac bench, given again after each reset
foreach level 0.1 0.8 1.5
  alterparam vin=$level
  reset
  optran 0 0 0 10n 20u 5u
  ac dec 40 10k 1g
  wrdata core_ac_$level v(pad) v(src)
end
.endc
.end
