* modes.sp  every mode change, then vddl lost and restored while observing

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
* operating point of the whole core does not converge reliably. vddl is lost
* from 2.4 us to 3.4 us with 100 ns edges.
Vdd     vddh  0     pwl(0 0 100n {vdd})
Vl      vddl  0     pwl(0 0 100n {vddl} 2.4u {vddl} 2.5u 0 3.4u 0 3.5u {vddl})
* The clock's swing follows vddl, as it would from the chip's own logic
Vtick   tick  0     pulse(0 1 25n 1n 1n 24n 50n)
Bclk    ck    0     v = v(tick)*v(vddl)
Rclk    ck    clk   1k
* The chip's power-on reset holds rst_n low while vddl is away and for 200 ns after
Vrst    rs    0     pwl(0 0 200n 0 201n {vddl} 2.4u {vddl} 2.401u 0 3.7u 0 3.701u {vddl})
Rrst    rs    rst_n 1k

* Every 300 ns: idle, observe in1, change to in2, force in2, observe in2, idle,
* then observe in1 for 500 ns until vddl is lost
Vobs    ob    0     pwl(0 0 0.4u 0 0.401u {vddl} 1.6u {vddl} 1.601u 0 1.9u 0 1.901u {vddl})
Robs    ob    obs_en 1k
Vfrc    fe    0     pwl(0 0 1.0u 0 1.001u {vddl} 1.3u {vddl} 1.301u 0)
Rfrc    fe    force_en 1k
Vsel0   sa    0     pwl(0 {vddl} 0.7u {vddl} 0.701u 0 1.9u 0 1.901u {vddl})
Rsel0   sa    sel0  1k
Vsel1   sb    0     pwl(0 0 0.7u 0 0.701u {vddl} 1.9u {vddl} 1.901u 0)
Rsel1   sb    sel1  1k

* ------------------------------------------------------------------------------
* Inputs: in0 and in3 stay deselected at 5.5 V and 0.1 V
* ------------------------------------------------------------------------------
Vs0     s0    0     5.5
Rs0     s0    in0   1k
Vs1     s1    0     0.6
Rs1     s1    in1   1k
Vs2     s2    0     1.2
Rs2     s2    in2   1k
Vs3     s3    0     0.1
Rs3     s3    in3   1k

* ------------------------------------------------------------------------------
* Tester: 30 pF and 100 kOhm, and a 50 Ohm force source behind its relay
* ------------------------------------------------------------------------------
Cload   pad   0     30p
Rload   pad   0     100k
Vforce  fv    0     0.9
Rforce  fv    fr    50
Srelay  fr    pad   rl    0     relay
Vrelay  rl    0     pwl(0 0 1.2u 0 1.21u 1 1.28u 1 1.29u 0)
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

Xdut    in0 in1 in2 in3 pad clk rst_n sel0 sel1 obs_en force_en vddh vddl 0 rt_top

.control
set num_threads=1
set filetype=binary
save all
tran 10n 4.5u 0 1n uic
meas tran forced find v(in2) at=1.28u
echo "forced_v = $&forced"
write modes.raw
.endc
.end
