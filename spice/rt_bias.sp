* ==============================================================================
* rt_bias.sp  resistor-referenced bias sinks for buffer and mid-rail
* ==============================================================================

.subckt rt_bias vddh vss ibuf ivmid

* reference branch
XR1    vddh  nref  vss   rppd  w=0.5u l=480u                     ; 10 uA at 3.3 V, 960 squares
XM1    nref  nref  vss   vss   sg13_hv_nmos w=8u  l=4u ng=1      ; long L so the sink drain level barely matters

* output sinks
XM2    ibuf  nref  vss   vss   sg13_hv_nmos w=16u l=4u ng=2      ; two unit fingers, 20 uA
XM3    ivmid nref  vss   vss   sg13_hv_nmos w=8u  l=4u ng=1      ; one unit finger, 10 uA

.ends rt_bias
