* ==============================================================================
* rt_vmid.sp  mid-rail generator for the channels' off levels
* ==============================================================================

.subckt rt_vmid vddh vss vmid vmref ivmid

* ------------------------------------------------------------------------------
* Ladder with follower replica
* ------------------------------------------------------------------------------
* Tap at 0.55 of vddh. The replica cancels 0.55 of the follower's source-gate
* voltage, leaving vmid = 0.55 vddh + 0.45 Vsg. About 10 uA. The tap itself is
* vmref, the unloaded twin of vmid for the channels' gates.
* The ladder is 60 units of 7.5 um, 27 above the tap and 33 below, interleaved
* in the layout between two dummies, so the ratio is 0.55 at every corner. Each
* unit is listed with its own heads (about 140 Ohm), which the unit length
* allows for: 236 kOhm in all.
XRtop01 vddh  t01   vss   rppd  w=0.5u l=7.5u
XRtop02 t01   t02   vss   rppd  w=0.5u l=7.5u
XRtop03 t02   t03   vss   rppd  w=0.5u l=7.5u
XRtop04 t03   t04   vss   rppd  w=0.5u l=7.5u
XRtop05 t04   t05   vss   rppd  w=0.5u l=7.5u
XRtop06 t05   t06   vss   rppd  w=0.5u l=7.5u
XRtop07 t06   t07   vss   rppd  w=0.5u l=7.5u
XRtop08 t07   t08   vss   rppd  w=0.5u l=7.5u
XRtop09 t08   t09   vss   rppd  w=0.5u l=7.5u
XRtop10 t09   t10   vss   rppd  w=0.5u l=7.5u
XRtop11 t10   t11   vss   rppd  w=0.5u l=7.5u
XRtop12 t11   t12   vss   rppd  w=0.5u l=7.5u
XRtop13 t12   t13   vss   rppd  w=0.5u l=7.5u
XRtop14 t13   t14   vss   rppd  w=0.5u l=7.5u
XRtop15 t14   t15   vss   rppd  w=0.5u l=7.5u
XRtop16 t15   t16   vss   rppd  w=0.5u l=7.5u
XRtop17 t16   t17   vss   rppd  w=0.5u l=7.5u
XRtop18 t17   t18   vss   rppd  w=0.5u l=7.5u
XRtop19 t18   t19   vss   rppd  w=0.5u l=7.5u
XRtop20 t19   t20   vss   rppd  w=0.5u l=7.5u
XRtop21 t20   t21   vss   rppd  w=0.5u l=7.5u
XRtop22 t21   t22   vss   rppd  w=0.5u l=7.5u
XRtop23 t22   t23   vss   rppd  w=0.5u l=7.5u
XRtop24 t23   t24   vss   rppd  w=0.5u l=7.5u
XRtop25 t24   t25   vss   rppd  w=0.5u l=7.5u
XRtop26 t25   t26   vss   rppd  w=0.5u l=7.5u
XRtop27 t26   vmref vss   rppd  w=0.5u l=7.5u
XPrep   vmref ngate ngate vmref sg13_hv_pmos w=4u l=1u
XRbot01 ngate b01   vss   rppd  w=0.5u l=7.5u
XRbot02 b01   b02   vss   rppd  w=0.5u l=7.5u
XRbot03 b02   b03   vss   rppd  w=0.5u l=7.5u
XRbot04 b03   b04   vss   rppd  w=0.5u l=7.5u
XRbot05 b04   b05   vss   rppd  w=0.5u l=7.5u
XRbot06 b05   b06   vss   rppd  w=0.5u l=7.5u
XRbot07 b06   b07   vss   rppd  w=0.5u l=7.5u
XRbot08 b07   b08   vss   rppd  w=0.5u l=7.5u
XRbot09 b08   b09   vss   rppd  w=0.5u l=7.5u
XRbot10 b09   b10   vss   rppd  w=0.5u l=7.5u
XRbot11 b10   b11   vss   rppd  w=0.5u l=7.5u
XRbot12 b11   b12   vss   rppd  w=0.5u l=7.5u
XRbot13 b12   b13   vss   rppd  w=0.5u l=7.5u
XRbot14 b13   b14   vss   rppd  w=0.5u l=7.5u
XRbot15 b14   b15   vss   rppd  w=0.5u l=7.5u
XRbot16 b15   b16   vss   rppd  w=0.5u l=7.5u
XRbot17 b16   b17   vss   rppd  w=0.5u l=7.5u
XRbot18 b17   b18   vss   rppd  w=0.5u l=7.5u
XRbot19 b18   b19   vss   rppd  w=0.5u l=7.5u
XRbot20 b19   b20   vss   rppd  w=0.5u l=7.5u
XRbot21 b20   b21   vss   rppd  w=0.5u l=7.5u
XRbot22 b21   b22   vss   rppd  w=0.5u l=7.5u
XRbot23 b22   b23   vss   rppd  w=0.5u l=7.5u
XRbot24 b23   b24   vss   rppd  w=0.5u l=7.5u
XRbot25 b24   b25   vss   rppd  w=0.5u l=7.5u
XRbot26 b25   b26   vss   rppd  w=0.5u l=7.5u
XRbot27 b26   b27   vss   rppd  w=0.5u l=7.5u
XRbot28 b27   b28   vss   rppd  w=0.5u l=7.5u
XRbot29 b28   b29   vss   rppd  w=0.5u l=7.5u
XRbot30 b29   b30   vss   rppd  w=0.5u l=7.5u
XRbot31 b30   b31   vss   rppd  w=0.5u l=7.5u
XRbot32 b31   b32   vss   rppd  w=0.5u l=7.5u
XRbot33 b32   vss   vss   rppd  w=0.5u l=7.5u

* ------------------------------------------------------------------------------
* Source follower
* ------------------------------------------------------------------------------
* Five fingers of the replica's size at five times its current, so both run at
* one density
XPfol   vss   ngate vmid  vmid  sg13_hv_pmos w=20u l=1u ng=5

* ------------------------------------------------------------------------------
* Pull-up current
* ------------------------------------------------------------------------------
* 10 uA from rt_bias mirrored to 50 uA, all that the follower can source. The
* edges draw about 3 uA on average, and the decoupling covers each dip.
XPmd    ivmid ivmid vddh  vddh  sg13_hv_pmos w=2u l=2u
XPmo    vmid  ivmid vddh  vddh  sg13_hv_pmos w=10u l=2u ng=5

* ------------------------------------------------------------------------------
* Decoupling and start-up
* ------------------------------------------------------------------------------
* 29 pF holds the 1.1 pC that a falling 5.5 V edge takes through M1's gate to a 40 mV dip.
* Three of the four plates return to vddh, which decouples the edge charge just as well
* and makes them the start-up source. While vddh ramps they lift vmid at 0.75 of its
* slope, just above the 0.70 that the ladder asks, so vmid is in range as vddh reaches
* 3.0 V however fast it rises, and the follower sinks the small excess. They carry no
* current once vddh is steady.
XC1     vmid  vddh  cap_cmim w=70u l=70u
XC2     vmid  vddh  cap_cmim w=70u l=70u
XC3     vmid  vddh  cap_cmim w=70u l=70u
XC4     vmid  vss   cap_cmim w=70u l=70u
* vmref carries only gate charge of the channels' cascodes and off-level inverters. Its
* plates are split between vddh and vss near the ladder's ratio (0.71 with the cascode
* gates), so that vmref and the follower's gate track a ramp instead of lagging the
* ladder's 150 ns time constant.
XC5     vmref vddh  cap_cmim w=35u l=35u
XC6     vmref vss   cap_cmim w=22u l=22u

.ends rt_vmid
