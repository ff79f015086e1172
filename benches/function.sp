* function.sp  whole IP observes each input, then forces in2

.include spice/rt_top.sp

* A 1 TOhm shunt on every node, and a largest time step of 1 ns (the clock's edge):
* with the 10 ns steps that ngspice takes by default, the run stopped with a
* timestep too small at a clock edge, at one corner or another (function, ss_cold;
* settle, tt; power, ff_hot; modes, ss_cold and ff_hot). Extra options, 50 fF on
* the logic inputs or a smooth clock only moved the failure.
.option rshunt=1e12
* KLU solves the matrix: the same pad waveform to 0.2 mV in about 80 % of the
* CPU time (mode bench, ff_hot and ss_cold)
.option klu

* ------------------------------------------------------------------------------
* Supplies, clock and requests
* ------------------------------------------------------------------------------
* Supplies ramp from zero and the run starts from zero (uic), because a plain
* operating point of the whole core does not converge reliably
Vdd     vddh  0     pwl(0 0 100n {vdd})
Vl      vddl  0     pwl(0 0 100n {vddl})
* 20 MHz; requests change on the falling clock edge
Vclk    ck    0     pulse(0 {vddl} 25n 1n 1n 24n 50n)
Rclk    ck    clk   1k
Vrst    rs    0     pwl(0 0 200n 0 201n {vddl})
Rrst    rs    rst_n 1k
Vobs    ob    0     pwl(0 0 300n 0 301n {vddl})
Robs    ob    obs_en 1k
Vfrc    fe    0     pwl(0 0 2.1u 0 2.101u {vddl})
Rfrc    fe    force_en 1k
* sel steps 0, 1, 2, 3 from 300 ns, then 2 for the force phase. The first step
* waits 600 ns, because the buffer's first enable after power-up takes up to
* 0.5 us at ss_cold while its cascode bias charges; the others wait 400 ns.
Vsel0   sa    0     pwl(0 0 0.9u 0 0.901u {vddl} 1.3u {vddl} 1.301u 0 1.7u 0 1.701u {vddl}
+ 2.1u {vddl} 2.101u 0)
Rsel0   sa    sel0  1k
Vsel1   sb    0     pwl(0 0 1.3u 0 1.301u {vddl})
Rsel1   sb    sel1  1k

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
Vs0     s0    0     0.2
Rs0     s0    in0   1k
Vs1     s1    0     0.6
Rs1     s1    in1   1k
* in2's own driver drops to 0.6 V for the force phase so that the forced step shows
Vs2     s2    0     pwl(0 1.0 2.1u 1.0 2.11u 0.6)
Rs2     s2    in2   1k
Vs3     s3    0     1.4
Rs3     s3    in3   1k

* ------------------------------------------------------------------------------
* Tester: 30 pF and 100 kOhm, and a 50 Ohm force source behind its relay
* ------------------------------------------------------------------------------
Cload   pad   0     30p
Rload   pad   0     100k
Vforce  fv    0     1.0
Rforce  fv    fr    50
Srelay  fr    pad   rl    0     relay
Vrelay  rl    0     pwl(0 0 2.4u 0 2.41u 1)
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

Xdut    in0 in1 in2 in3 pad clk rst_n sel0 sel1 obs_en force_en vddh vddl 0 rt_top

.control
set num_threads=1
save v(pad) v(in0) v(in1) v(in2) v(in3)
tran 10n 2.7u 0 1n uic
meas tran e0 find v(pad) at=0.89u
meas tran e1 find v(pad) at=1.29u
meas tran e2 find v(pad) at=1.69u
meas tran e3 find v(pad) at=2.09u
meas tran i0 find v(in0) at=0.89u
meas tran i1 find v(in1) at=1.29u
meas tran i2 find v(in2) at=1.69u
meas tran i3 find v(in3) at=2.09u
let err = vector(4)
let err[0] = abs(e0 - i0)*1000
let err[1] = abs(e1 - i1)*1000
let err[2] = abs(e2 - i2)*1000
let err[3] = abs(e3 - i3)*1000
let worst = vecmax(err)
echo "errors_mv = $&err"
echo "error_mv = $&worst"
meas tran forced find v(in2) at=2.69u
let share = (forced - 0.6)/(1.0 - 0.6)
echo "force_share = $&share"
.endc
.end
