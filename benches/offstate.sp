* offstate.sp  pad disturbance and device stress from a 5.5 V square on a deselected input

.include spice/rt_core.sp
.include spice/rt_leaves.sp

* ------------------------------------------------------------------------------
* Supplies and enables
* ------------------------------------------------------------------------------
* Supplies ramp from zero and the run starts from zero (uic), because a plain
* operating point of the whole core does not converge reliably
Vdd     vddh  0     pwl(0 0 100n {vdd})
Vl      vddl  0     pwl(0 0 100n {vddl})
Rch1    vddl  ch1   1k
Rbuf    vddl  ben   1k
Rch0    ch0   0     1k
Rch2    ch2   0     1k
Rch3    ch3   0     1k
Rfrc    frc   0     1k

* ------------------------------------------------------------------------------
* Inputs and tester load
* ------------------------------------------------------------------------------
* in0 is quiet for 1 us, then a 2 MHz square with 5 ns edges for two periods
Vs0     s0    0     pulse(0 5.5 1u 5n 5n 245n 500n)
Rs0     s0    in0   1k
Vs1     s1    0     0.8
Rs1     s1    in1   1k
Vs2     s2    0     0.1
Rs2     s2    in2   1k
Vs3     s3    0     5.5
Rs3     s3    in3   1k
Cload   pad   0     30p
Rload   pad   0     100k

Xdut    in0 in1 in2 in3 pad ch0 ch1 ch2 ch3 ben frc vddh vddl 0 rt_core

.control
set num_threads=1
set filetype=binary
save all
tran 1n 2u uic
meas tran quiet avg v(pad) from=0.8u to=1u
let dev = abs(v(pad) - quiet)
meas tran peak max dev from=1u to=2u
let disturb = peak*1000
echo "disturb_mv = $&disturb"
* How far mid strays from vmid on the square's high plateaus, where the keeper holds it
let droop = abs(v(xdut.vmid) - v(xdut.xch0.mid))
meas tran droop_first max droop from=1.05u to=1.25u
meas tran droop_second max droop from=1.55u to=1.75u
let mid_droop = max(droop_first, droop_second)*1000
echo "mid_droop_mv = $&mid_droop"
write offstate.raw
.endc
.end
