rein-tap model check: model AC from a 1 kOhm-driven input to the pad
* ==============================================================================
* model_ac.sp  Verilog-A model's response at three levels, one card each
* ==============================================================================

.include @header@
.include @netlist@
.include @cards@

* ------------------------------------------------------------------------------
* Inputs and tester load, once for each level
* ------------------------------------------------------------------------------

.subckt tester src pad in0 in1 in2 in3
Rs0     src   in0   1k
Vs1     s1    0     0.1
Rs1     s1    in1   1k
Vs2     s2    0     0.1
Rs2     s2    in2   1k
Vs3     s3    0     0.1
Rs3     s3    in3   1k
Cload   pad   0     30p
Rload   pad   0     100k
.ends tester

Vsrclo  srclo 0     dc 0.1 ac 1
Xtlo    srclo padlo alo blo clo dlo tester
Nlo     alo blo clo dlo padlo 0 tap_lo

Vsrcmd  srcmd 0     dc 0.8 ac 1
Xtmd    srcmd padmd amd bmd cmd dmd tester
Nmd     amd bmd cmd dmd padmd 0 tap_mid

Vsrchi  srchi 0     dc 1.5 ac 1
Xthi    srchi padhi ahi bhi chi dhi tester
Nhi     ahi bhi chi dhi padhi 0 tap_hi

.control
pre_osdi @osdi@
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

ac dec 40 10k 1g
wrdata model_ac v(padlo) v(padmd) v(padhi)
.endc
.end
