* ==============================================================================
* rt_top.sp  rein-tap test bus with its sequencer
* ==============================================================================

.include spice/rt_core.sp
.include build/seq/rt_seq.sp

.subckt rt_top in0 in1 in2 in3 pad clk rst_n sel0 sel1 obs_en force_en vddh vddl vss
Xseq    clk   rst_n sel0  sel1  obs_en force_en ch_on0 ch_on1 ch_on2 ch_on3 buf_en force_on
+ vddl  vss   rt_seq
Xcore   in0   in1   in2   in3   pad   ch_on0 ch_on1 ch_on2 ch_on3 buf_en force_on
+ vddh  vddl  vss   rt_core
.ends rt_top
