rein-tap datasheet deselected input while vddh ramps
* ==============================================================================
* below_range.sp  device voltages while vddh rises under 5.5 V input
* ==============================================================================

.include spice/rt_core.sp

* ------------------------------------------------------------------------------
* Supplies and enables
* ------------------------------------------------------------------------------
* vddh rises at 3.0 V per ms with vddl absent, so the sequencer's outputs and
* every enable are low, as in the powerup bench's slow ramp
Vdd     vddh  0     pwl(0 0 {1m*vdd/3} {vdd})
Vl      vddl  0     0
Rch0    ch0   0     1k
Rch1    ch1   0     1k
Rch2    ch2   0     1k
Rch3    ch3   0     1k
Rbuf    ben   0     1k
Rfrc    frc   0     1k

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

.csparam vddh_end={vdd}
.option klu
Xdut    in0 in1 in2 in3 pad ch0 ch1 ch2 ch3 ben frc vddh vddl 0 rt_core

.control
set num_threads=1
set filetype=binary
save all
let ramp_end = 1e-3*vddh_end/3 + 20e-6
set ramp_stop = "$&ramp_end"
* Steps of at most 0.5 us, as in the powerup bench's slow ramp: with free steps the
* run stopped at ss_cold with a timestep too small on ch0 near 0.37 ms
tran 1u $ramp_stop 0 0.5u uic
meas tran vmid_at_3v0 find v(xdut.vmid) at=1m
echo "vmid_at_3v0_v = $&vmid_at_3v0"
write below_range.raw
.endc
.end
