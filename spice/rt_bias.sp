* ==============================================================================
* rt_bias.sp  resistor-referenced bias sinks for buffer and mid-rail
* ==============================================================================

.subckt rt_bias vddh vss ibuf ivmid vmid vkeep

* reference branch
* 960 squares for 10 uA at 3.3 V, drawn as twenty 24 um segments in series
* between two dummies. Each segment is listed, because each brings its two
* heads (about 140 Ohm), 1% more in all than one straight resistor.
XR1s01 vddh  r01   vss   rppd  w=0.5u l=24u
XR1s02 r01   r02   vss   rppd  w=0.5u l=24u
XR1s03 r02   r03   vss   rppd  w=0.5u l=24u
XR1s04 r03   r04   vss   rppd  w=0.5u l=24u
XR1s05 r04   r05   vss   rppd  w=0.5u l=24u
XR1s06 r05   r06   vss   rppd  w=0.5u l=24u
XR1s07 r06   r07   vss   rppd  w=0.5u l=24u
XR1s08 r07   r08   vss   rppd  w=0.5u l=24u
XR1s09 r08   r09   vss   rppd  w=0.5u l=24u
XR1s10 r09   r10   vss   rppd  w=0.5u l=24u
XR1s11 r10   r11   vss   rppd  w=0.5u l=24u
XR1s12 r11   r12   vss   rppd  w=0.5u l=24u
XR1s13 r12   r13   vss   rppd  w=0.5u l=24u
XR1s14 r13   r14   vss   rppd  w=0.5u l=24u
XR1s15 r14   r15   vss   rppd  w=0.5u l=24u
XR1s16 r15   r16   vss   rppd  w=0.5u l=24u
XR1s17 r16   r17   vss   rppd  w=0.5u l=24u
XR1s18 r17   r18   vss   rppd  w=0.5u l=24u
XR1s19 r18   r19   vss   rppd  w=0.5u l=24u
XR1s20 r19   nref  vss   rppd  w=0.5u l=24u
XM1    nref  nref  vss   vss   sg13_hv_nmos w=8u  l=4u ng=1      ; long L so the sink drain level barely matters

* output sinks
XM2    ibuf  nref  vss   vss   sg13_hv_nmos w=16u l=4u ng=2      ; two unit fingers, 20 uA
XM3    ivmid nref  vss   vss   sg13_hv_nmos w=8u  l=4u ng=1      ; one unit finger, 10 uA
XM4    vkeep nref  vss   vss   sg13_hv_nmos w=1.6u l=4u ng=1     ; a fifth of a unit, 2 uA

* keeper reference
* The channels' keepers mirror this diode from vmid at a quarter of its current,
* so a deselected input draws about 0.5 uA whatever the keeper's own Vsg.
XP1    vkeep vkeep vmid  vddh  sg13_hv_pmos w=4u  l=4u ng=4      ; four keeper units

.ends rt_bias
