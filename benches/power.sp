* power.sp  idle current and observe power of the whole IP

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
Vclk    ck    0     pulse(0 {vddl} 25n 1n 1n 24n 50n)
Rclk    ck    clk   1k
Vrst    rs    0     pwl(0 0 200n 0 201n {vddl})
Rrst    rs    rst_n 1k
* Idle until 0.8 us, then in0 is observed
Vobs    ob    0     pwl(0 0 0.8u 0 0.801u {vddl})
Robs    ob    obs_en 1k
Rfrc    force_en 0  1k
Rsel0   sel0  0     1k
Rsel1   sel1  0     1k

* ------------------------------------------------------------------------------
* Inputs and tester load
* ------------------------------------------------------------------------------
Vs0     s0    0     0.8
Rs0     s0    in0   1k
Vs1     s1    0     0.1
Rs1     s1    in1   1k
Vs2     s2    0     0.1
Rs2     s2    in2   1k
Vs3     s3    0     0.1
Rs3     s3    in3   1k
Cload   pad   0     30p
Rload   pad   0     100k

Xdut    in0 in1 in2 in3 pad clk rst_n sel0 sel1 obs_en force_en vddh vddl 0 rt_top

.control
set num_threads=1
save i(Vdd) i(Vl) v(vddh) v(vddl) v(pad)
tran 10n 2.3u 0 1n uic
let draw = -(i(Vdd) + i(Vl))
let supply = -(v(vddh)*i(Vdd) + v(vddl)*i(Vl))
meas tran idle_a avg draw from=0.5u to=0.8u
meas tran obs_w avg supply from=1.3u to=2.3u
let idle = idle_a*1e6
let obs = obs_w*1e3
echo "idle_ua = $&idle"
echo "observe_mw = $&obs"
.endc
.end
