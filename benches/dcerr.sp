* dcerr.sp  pad error before trim at one input level

.include spice/rt_core.sp
.param vin=0.8

* ------------------------------------------------------------------------------
* Supplies and enables
* ------------------------------------------------------------------------------
* The operating point of the whole core is found by ramping the supplies, since a
* plain .op fails to converge for some mismatch samples
Vdd     vddh  0     pwl(0 0 100n {vdd})
Vl      vddl  0     pwl(0 0 100n {vddl})
Rch0    vddl  ch0   1k
Rbuf    vddl  ben   1k
Rch1    ch1   0     1k
Rch2    ch2   0     1k
Rch3    ch3   0     1k
Rfrc    frc   0     1k

* ------------------------------------------------------------------------------
* Inputs and tester load
* ------------------------------------------------------------------------------
Vsrc    src   0     {vin}
Rs0     src   in0   1k
Vs1     s1    0     0.1
Rs1     s1    in1   1k
Vs2     s2    0     0.1
Rs2     s2    in2   1k
Vs3     s3    0     0.1
Rs3     s3    in3   1k
Cload   pad   0     30p
Rload   pad   0     100k

* KLU solves the matrix: the same error to 10 nV in about 80 % of the CPU time
.option klu

Xdut    in0 in1 in2 in3 pad ch0 ch1 ch2 ch3 ben frc vddh vddl 0 rt_core

.control
set num_threads=1
save v(pad) v(in0)
* The step is held to 5 ns: with free steps a mismatch sample once stopped with
* a timestep too small while its latches settled during the supply ramp. The
* error is settled to a few microvolts by 0.7 us.
tran 5n 0.9u uic
let diff = v(pad) - v(in0)
meas tran late avg diff from=0.8u to=0.9u
meas tran drift pp diff from=0.8u to=0.9u
let err = late*1000
let wander = drift*1000
echo "error_mv = $&err"
echo "drift_mv = $&wander"
.endc
.end
