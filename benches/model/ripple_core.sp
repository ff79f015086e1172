rein-tap buck-ripple capture on the extracted core
* ==============================================================================
* ripple_core.sp  buck-ripple capture on transistors, 10.5 us
* ==============================================================================

.include spice/rt_core.sp

* KLU, as in the large transient benches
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

* in0 observed: 1.0 V with a 2 MHz triangle of 20 mV p-p, lowest at 0
Vs0     s0    0     pwl(0 0.99 250n 1.01 500n 0.99) r=0
Rs0     s0    in0   1k
* in1 deselected: the buck switching node, 0 to 5.5 V at 2 MHz with 5 ns edges,
* 50 % duty, rising at 100 ns
Vs1     s1    0     pulse(0 5.5 100n 5n 5n 245n 500n)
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
set filetype=binary

* The operating point comes from a transient run with the supplies ramped, as in
* the ac bench. The pad then lags the triangle through its first period, so the
* comparison takes the 10 us after it.
optran 0 0 0 10n 20u 5u
save v(pad) v(s0) v(in0) v(s1)
tran 1n 10.5u 0 1n
write ripple_core.raw v(pad) v(s0) v(in0) v(s1)
meas tran swing pp v(pad) from=0.5u to=10.5u
let swing_mv = swing*1000
echo "pad_pp_mv = $&swing_mv"
.endc
.end
