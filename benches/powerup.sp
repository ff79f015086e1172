* powerup.sp  channels stay open while vddl is absent

.include spice/rt_core.sp
.param tramp=1u lon=0 toff=1.5u
.csparam vddh_end={vdd}
* vmid's plates that return to vddh, 3 x 70 x 70 um
.csparam plates={3*70*70*cap_carea}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* vddh rises at 3.0 V per tramp, so that it reaches 3.0 V at tramp at every corner and
* the stress windows can open there. vddl is either absent or present until toff.
Vdd     vddh  0     pwl(0 0 {tramp*vdd/3} {vdd})
Vl      vddl  0     pwl(0 {vddl*lon} {toff} {vddl*lon} {toff+100n} 0)

* ------------------------------------------------------------------------------
* Enables: force in2 once vddl is there
* ------------------------------------------------------------------------------
* The sequencer never changes state in these runs. Its outputs are low while
* vddl is absent, and in force mode they collapse with vddl when it is lost, so
* logic-level sources that follow vddl stand in for them.
* The fast runs take steps of at most 1 ns: with longer ones the vddl-loss run
* stopped with a timestep too small on node ch2 (ss_cold).
Vfon    fon   0     pwl(0 0 300n 0 301n {vddl*lon} {toff} {vddl*lon} {toff+100n} 0)
Rch2    fon   ch2   1k
Rfrc    fon   frc   1k
Rbuf    ben   0     1k
Rch0    ch0   0     1k
Rch1    ch1   0     1k
Rch3    ch3   0     1k

* ------------------------------------------------------------------------------
* Inputs and tester
* ------------------------------------------------------------------------------
Vs0     s0    0     5.5
Rs0     s0    in0   1k
Vs1     s1    0     0.2
Rs1     s1    in1   1k
Vs2     s2    0     0.6
Rs2     s2    in2   1k
Vs3     s3    0     0.1
Rs3     s3    in3   1k
Cload   pad   0     30p
Rload   pad   0     100k
Vforce  fv    0     1.0
Rforce  fv    pad   50

* KLU solves the matrix: the same figures in about two thirds of the CPU time (ss_cold)
.option klu

Xdut    in0 in1 in2 in3 pad ch0 ch1 ch2 ch3 ben frc vddh vddl 0 rt_core

.control
set num_threads=1
set filetype=binary
save all

* Fast ramp, vddl absent. Each run starts from zero (uic), so the first 50 ns
* carry the inputs' own charging current and are left out.
tran 5n 4u 0 1n uic
* Current between inputs: what flows in through one input and out through another
let inflow = max(max(i(Vs0), i(Vs1)), max(i(Vs2), i(Vs3)))
let outflow = max(max(-i(Vs0), -i(Vs1)), max(-i(Vs2), -i(Vs3)))
let inter = -max(-inflow, -outflow)
meas tran fast max inter from=50n to=4u
let fast_ua = fast*1e6
echo "inter_ua = $&fast_ua"
meas tran fast_vmid find v(xdut.vmid) at=1u
echo "vmid_start_v = $&fast_vmid"
* Current in the start-up plates once vddh is flat
meas tran late_a find v(xdut.vmid) at=3.5u
meas tran late_b find v(xdut.vmid) at=4u
let plate_na = plates*abs(late_b - late_a)/0.5e-6*1e9
echo "startup_na = $&plate_na"
write powerup_fast.raw

* Slow ramp, vddl absent, ending 50 us after vddh is flat
alterparam tramp=1m
reset
let slow_end = 1e-3*vddh_end/3 + 50e-6
set slow_stop = "$&slow_end"
* Steps of at most 0.5 us: with free steps three of five mismatch samples at ss_cold
* stopped with a timestep too small on node ch2 near 0.29 ms, with or without KLU
tran 1u $slow_stop 0 0.5u uic
let inflow = max(max(i(Vs0), i(Vs1)), max(i(Vs2), i(Vs3)))
let outflow = max(max(-i(Vs0), -i(Vs1)), max(-i(Vs2), -i(Vs3)))
let inter = -max(-inflow, -outflow)
meas tran slow max inter from=50n to=$slow_stop
let slow_ua = slow*1e6
echo "inter_ua = $&slow_ua"
meas tran slow_vmid find v(xdut.vmid) at=1m
echo "vmid_start_v = $&slow_vmid"
write powerup_slow.raw

* vddl lost in force mode
alterparam tramp=10n
alterparam lon=1
reset
tran 2n 2.5u 0 1n uic
* Any current in an input other than the forced in2 would come through the bus
let inter = max(max(abs(i(Vs0)), abs(i(Vs1))), abs(i(Vs3)))
meas tran lost max inter from=1u to=2.5u
let lost_ua = lost*1e6
echo "inter_ua = $&lost_ua"
meas tran held find i(Vs2) at=1.4u
meas tran left find i(Vs2) at=2.5u
let heldua = abs(held)*1e6
let leftua = abs(left)*1e6
echo "forced_before_loss_ua = $&heldua"
echo "forced_after_loss_ua = $&leftua"
write powerup_lost.raw
.endc
.end
