* vmid.sp  mid-rail extremes while channels switch beside 5.5 V inputs

.include spice/rt_core.sp
.include spice/rt_leaves.sp

* ------------------------------------------------------------------------------
* Supplies and enables
* ------------------------------------------------------------------------------
* Supplies ramp from zero and the run starts from zero (uic), because a plain
* operating point of the whole core does not converge reliably
Vdd     vddh  0     pwl(0 0 100n {vdd})
Vl      vddl  0     pwl(0 0 100n {vddl})
* ch1 and ch3 take turns every 500 ns with 100 ns of dead time
Vch1    c1    0     pulse(0 {vddl} 1.0u 1n 1n 399n 1u)
Rch1    c1    ch1   1k
Vch3    c3    0     pulse(0 {vddl} 1.5u 1n 1n 399n 1u)
Rch3    c3    ch3   1k
Rbuf    vddl  ben   1k
Rch0    ch0   0     1k
Rch2    ch2   0     1k
Rfrc    frc   0     1k

* ------------------------------------------------------------------------------
* Inputs and tester load
* ------------------------------------------------------------------------------
Vs0     s0    0     5.5
Rs0     s0    in0   1k
Vs1     s1    0     0.1
Rs1     s1    in1   1k
Vs2     s2    0     pulse(0 5.5 1.1u 5n 5n 245n 500n)
Rs2     s2    in2   1k
Vs3     s3    0     0.8
Rs3     s3    in3   1k
Cload   pad   0     30p
Rload   pad   0     100k

Xdut    in0 in1 in2 in3 pad ch0 ch1 ch2 ch3 ben frc vddh vddl 0 rt_core

.control
set num_threads=1
save v(xdut.vmid)
tran 1n 3u uic
meas tran lowest min v(xdut.vmid) from=0.8u to=3u
meas tran highest max v(xdut.vmid) from=0.8u to=3u
echo "vmid_v = $&lowest"
echo "vmid_v = $&highest"
.endc
.end
