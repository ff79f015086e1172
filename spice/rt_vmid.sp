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
XRtop   vddh  vmref vss   rppd  w=0.5u l=209u
XPrep   vmref ngate ngate vmref sg13_hv_pmos w=4u l=1u
XRbot   ngate vss   vss   rppd  w=0.5u l=256u

* ------------------------------------------------------------------------------
* Source follower
* ------------------------------------------------------------------------------
* Five times the replica at five times its current, so both run at one density
XPfol   vss   ngate vmid  vmid  sg13_hv_pmos w=20u l=1u ng=2

* ------------------------------------------------------------------------------
* Pull-up current
* ------------------------------------------------------------------------------
* 10 uA from rt_bias mirrored to 50 uA, all that the follower can source. The
* edges draw about 3 uA on average, and the decoupling covers each dip.
XPmd    ivmid ivmid vddh  vddh  sg13_hv_pmos w=2u l=2u
XPmo    vmid  ivmid vddh  vddh  sg13_hv_pmos w=10u l=2u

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
