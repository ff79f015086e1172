* deselect.sp  current drawn by a deselected input at three levels

.include spice/rt_core.sp

* KLU solves the matrix: the same figure to every printed digit in four fifths of the
* CPU time (ss_cold)
.option klu

* Supplies ramp from zero and the run starts from zero (uic), because a plain
* operating point of the whole core does not converge reliably
Vdd     vddh  0     pwl(0 0 100n {vdd})
Vl      vddl  0     pwl(0 0 100n {vddl})
Rch0    ch0   0     1k
Rch1    vddl  ch1   1k
Rbuf    vddl  ben   1k
Rch2    ch2   0     1k
Rch3    ch3   0     1k
Rfrc    frc   0     1k

* in0 is driven straight from the source so that its current is read there. It
* steps 0.1, 1.0 and 5.5 V, the first held 1.5 us and the others 1.4 us
Vs0     in0   0     pwl(0 0.1 1.5u 0.1 1.6u 1.0 3.0u 1.0 3.1u 5.5 4.5u 5.5)
Vs1     s1    0     0.8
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
save i(Vs0)
* A 2 ns maximum step, as in the dcerr bench
tran 5n 4.5u 0 2n uic
let draw = abs(i(Vs0))*1e6
meas tran at_0v1 avg draw from=1.0u to=1.5u
meas tran at_1v0 avg draw from=2.5u to=3.0u
meas tran at_5v5 avg draw from=4.0u to=4.5u
let worst = max(max(at_0v1, at_1v0), at_5v5)
echo "in_ua = $&worst"
.endc
.end
