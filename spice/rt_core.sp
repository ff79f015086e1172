* ==============================================================================
* rt_core.sp  analog core of the rein-tap test bus
* ==============================================================================

.subckt rt_core in0 in1 in2 in3 pad ch_on0 ch_on1 ch_on2 ch_on3 buf_en force_on
+ vddh vddl vss

* ------------------------------------------------------------------------------
* Channels
* ------------------------------------------------------------------------------
Xch0    in0   bus   vmid  vmref vkeep ch_on0 vddh vddl vss rt_channel
Xch1    in1   bus   vmid  vmref vkeep ch_on1 vddh vddl vss rt_channel
Xch2    in2   bus   vmid  vmref vkeep ch_on2 vddh vddl vss rt_channel
Xch3    in3   bus   vmid  vmref vkeep ch_on3 vddh vddl vss rt_channel

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
* en takes the shifter's upper-level output, so the buffer's hold PMOS never
* has 0 V on its gate while its drain sits at vddh
Xlsbuf  buf_en   enx   en_b   en    enbh  enbm  vddh vddl vmref vss rt_ls
Xlsfrc  force_on fsw   fswx   fswh  fswbh fswb  vddh vddl vmref vss rt_ls

* ------------------------------------------------------------------------------
* Bias and mid-rail
* ------------------------------------------------------------------------------
Xbias   vddh  vss   ibuf  ivmid vmid  vkeep rt_bias
Xvmid   vddh  vss   vmid  vmref ivmid rt_vmid

* ------------------------------------------------------------------------------
* Buffer and pad
* ------------------------------------------------------------------------------
Xbuf    vddh  vss   bus   outi  outi  en    en_b  ibuf  rt_buffer
Xpad    vddh  vss   outi  pad   bus   fsw   rt_pad

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Bus, vmid, vmref and vkeep run past all four channels, about 400 um each
XCwbus  bus   vss   cparasitic c=80f
XCwvmid vmid  vss   cparasitic c=80f
XCwvref vmref vss   cparasitic c=80f
XCwkeep vkeep vss   cparasitic c=80f
* Enables from the core's level shifters to the buffer and the pad, about 100 um
XCwen   en    vss   cparasitic c=20f
XCwenb  en_b  vss   cparasitic c=20f
XCwfsw  fsw   vss   cparasitic c=20f
XCwouti outi  vss   cparasitic c=40f
XCwpad  pad   vss   cparasitic c=150f
XCwin0  in0   vss   cparasitic c=30f
XCwin1  in1   vss   cparasitic c=30f
XCwin2  in2   vss   cparasitic c=30f
XCwin3  in3   vss   cparasitic c=30f

.ends rt_core
