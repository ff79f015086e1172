* ==============================================================================
* rt_channel.sp  stacked thick-oxide switch channel with its gate drive
* ==============================================================================

.subckt rt_channel in bus vmid vmref on vddh vddl vss

* ------------------------------------------------------------------------------
* Stacked switch
* ------------------------------------------------------------------------------
* 200 um at 0.6 um keeps each switch near 70 Ohm at ss_hot, 3.0 V and 1.5 V
XM1     in    g1    mid   vss   sg13_hv_nmos w=200u l=0.6u ng=20
XM2     mid   g2    bus   vss   sg13_hv_nmos w=200u l=0.6u ng=20

* ------------------------------------------------------------------------------
* Mid-node keeper and edge assist
* ------------------------------------------------------------------------------
* Long keeper stays under 1 uA into a low deselected input
XPkeep  mid   g2    vmid  vddh  sg13_hv_pmos w=0.3u l=8u
* The assist lifts mid to vmid within a 5 ns input edge and is off while the input is low
XNassist vmid in    mid   vss   sg13_hv_nmos w=20u l=0.6u ng=2

* ------------------------------------------------------------------------------
* G2 drive
* ------------------------------------------------------------------------------
* G2 is kicked below ground by M2's overlap on a falling input edge. Only the
* cascode and a pull-down whose gate stays at vmref touch it, so no device that
* spans vss to vddh sees the kick.
XPg2    x2    swb   vddh  vddh  sg13_hv_pmos w=20u l=0.5u ng=2
XPg2c   g2    vmref x2    vddh  sg13_hv_pmos w=40u l=0.5u ng=4
* Parks x2 at vmid while deselected so that the cascode is held off with zero Vsg
XNx2    x2    swb   vmid  vss   sg13_hv_nmos w=1u l=0.6u
* NMOS cascode at vmref, because G2 of a selected channel is kicked above vddh
* through M2 while the pull-down's gate sits at vss. Narrow, so that G2 falls in
* about 20 ns and M2's channel charge drains back to the input, not onto the
* floating bus.
XNg2c   g2    vmref ng2   vss   sg13_hv_nmos w=3u l=0.6u
XNg2    ng2   noff  vss   vss   sg13_hv_nmos w=3u l=0.6u

* ------------------------------------------------------------------------------
* G1 drive
* ------------------------------------------------------------------------------
XPg1    x1    swb   vddh  vddh  sg13_hv_pmos w=20u l=0.5u ng=2
XPg1c   g1    vmref x1    vddh  sg13_hv_pmos w=40u l=0.5u ng=4
XNx1    x1    swb   vmid  vss   sg13_hv_nmos w=1u l=0.6u
* Returns G1 to vmid, slowly enough that M1's charge drains to the input
XPg1dn  g1    g2    vmid  vddh  sg13_hv_pmos w=8u l=0.5u

* ------------------------------------------------------------------------------
* Level shifter
* ------------------------------------------------------------------------------
* swb is never lower than vcas plus a threshold, so G1 and G2 kicked above vddh
* cannot put more than 3.6 V across a pull-up or parking gate. noff switches
* between vss and vmref, the unloaded ladder tap, rather than vmid, which a
* channel left on at power-up could hold low.
Xls     on    sel   selb  selh  swb   noff  vddh  vddl  vmref vss   rt_ls

.ends rt_channel
