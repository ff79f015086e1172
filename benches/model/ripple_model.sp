rein-tap buck-ripple capture on the Verilog-A model
* ==============================================================================
* ripple_model.sp  buck-ripple capture on the model, 220 us
* ==============================================================================

.include @card@

* ------------------------------------------------------------------------------
* Inputs and tester load, as in ripple_core.sp
* ------------------------------------------------------------------------------

Vs0     s0    0     pwl(0 0.99 250n 1.01 500n 0.99) r=0
Rs0     s0    in0   1k
Vs1     s1    0     pulse(0 5.5 100n 5n 5n 245n 500n)
Rs1     s1    in1   1k
Vs2     s2    0     0.1
Rs2     s2    in2   1k
Vs3     s3    0     0.1
Rs3     s3    in3   1k
Cload   pad   0     30p
Rload   pad   0     100k

Ntap    in0 in1 in2 in3 pad 0 tap

.control
pre_osdi @osdi@
set num_threads=1
set filetype=binary

tran 1n 220u 0 1n
write ripple_model.raw v(pad) v(s0) v(in0) v(s1)
.endc
.end
