* settle.sp  select change between a 0.2 V and a 1.4 V input, both ways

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
Vobs    ob    0     pwl(0 0 300n 0 301n {vddl})
Robs    ob    obs_en 1k
Rfrc    force_en 0  1k
* sel0 requests in1 at 0.778 us and in0 again at 1.378 us, each 2 ns after a
* rising clock edge, so that registration waits almost a whole period
Vsel0   sa    0     pwl(0 0 0.778u 0 0.779u {vddl} 1.378u {vddl} 1.379u 0)
Rsel0   sa    sel0  1k
Rsel1   sel1  0     1k

* ------------------------------------------------------------------------------
* Inputs and tester load
* ------------------------------------------------------------------------------
Vs0     s0    0     0.2
Rs0     s0    in0   1k
Vs1     s1    0     1.4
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
set filetype=binary
save all
tran 10n 1.978u 0 1n uic
meas tran top max v(pad) from=0.778u to=1.978u
meas tran bottom min v(pad) from=0.778u to=1.978u
meas tran high find v(in1) at=1.37u
meas tran low find v(in0) at=1.97u
let outside = max(max(top - high, low - bottom), 0)*1000
echo "excursion_mv = $&outside"
* The newly selected input is kicked by the bus and the channel's gate charge
let kick1 = abs(v(in1) - 1.4)
let kick0 = abs(v(in0) - 0.2)
meas tran kick_in1 max kick1 from=0.778u to=1.378u
meas tran kick_in0 max kick0 from=1.378u to=1.978u
let input_kick = max(kick_in1, kick_in0)*1000
echo "input_kick_mv = $&input_kick"
meas tran bus_low min v(xdut.xcore.bus) from=0.778u to=1.978u
meas tran bus_high max v(xdut.xcore.bus) from=0.778u to=1.978u
write settle.raw
.endc
.end
