* ==============================================================================
* rt_top.sp  rein-tap test bus with its sequencer
* ==============================================================================

.include spice/rt_core.sp
.include build/seq/rt_seq.sp

.subckt rt_top in0 in1 in2 in3 pad clk rst_n sel0 sel1 obs_en force_en vddh vddl vss
Xseq    clk   rstf  sel0  sel1  obs_en force_en ch_on0 ch_on1 ch_on2 ch_on3 buf_en force_on
+ vddl  vss   rt_seq

* Reset filter
* A reset edge of 1 ns left the inner node of the four-high reset stack in each
* flop 0.33 V below vss at ss, -40 C and vddl 1.32 V, and 1.655 V across its
* upper device. Through this RC of about 2 ns it reads 1.627 V. A 7 ns RC did
* better, but its slow crossing of the flops' threshold as vddl fell stopped
* the mode bench with a timestep too small at four of twelve points.
XRrst   rst_n    rstf  vss   rppd w=0.5u l=38u                  ; 20 kOhm
XCrst   rstf     vss   cap_cmim w=5u l=5u                        ; about 40 fF, and the flops' inputs
Xcore   in0   in1   in2   in3   pad   ch_on0 ch_on1 ch_on2 ch_on3 buf_en force_on
+ vddh  vddl  vss   rt_core

* Estimated wire loads: logic inputs from the chip's controller, about 100 um,
* and the sequencer's outputs to the level shifters, about 50 um
XCwclk  clk      vss   cparasitic c=20f
XCwrst  rst_n    vss   cparasitic c=20f
XCwsel0 sel0     vss   cparasitic c=20f
XCwsel1 sel1     vss   cparasitic c=20f
XCwobs  obs_en   vss   cparasitic c=20f
XCwfrc  force_en vss   cparasitic c=20f
XCwch0  ch_on0   vss   cparasitic c=10f
XCwch1  ch_on1   vss   cparasitic c=10f
XCwch2  ch_on2   vss   cparasitic c=10f
XCwch3  ch_on3   vss   cparasitic c=10f
XCwbuf  buf_en   vss   cparasitic c=10f
XCwfon  force_on vss   cparasitic c=10f
.ends rt_top
