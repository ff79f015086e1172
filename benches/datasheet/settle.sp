rein-tap datasheet settling
* ==============================================================================
* settle.sp  pad waveform of a select change both ways
* ==============================================================================

.include spice/rt_top.sp

* A 1 TOhm shunt on every node and a largest time step of 1 ns (the clock's
* edge), because with ngspice's default 10 ns steps the run stopped with a
* timestep too small at a clock edge
.option rshunt=1e12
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
save v(pad) v(in0) v(in1) v(sel0) v(xdut.xcore.bus)
tran 10n 1.978u 0 1n uic
meas tran pad_high find v(pad) at=1.37u
meas tran pad_low find v(pad) at=1.97u
write settle.raw v(pad) v(in0) v(in1) v(sel0) v(xdut.xcore.bus)
.endc
.end
