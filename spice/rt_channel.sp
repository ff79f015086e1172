* ==============================================================================
* rt_channel.sp  stacked thick-oxide switch channel with its gate drive
* ==============================================================================

.subckt rt_channel in bus vmid vmref vkeep on vddh vddl vss

* ------------------------------------------------------------------------------
* Stacked switch
* ------------------------------------------------------------------------------
* 200 um at 0.6 um keeps each switch near 70 Ohm at ss_hot, 3.0 V and 1.5 V
XM1     in    g1    mid   vss   sg13_hv_nmos w=200u l=0.6u ng=20
XM2     mid   g2    bus   vss   sg13_hv_nmos w=200u l=0.6u ng=20

* ------------------------------------------------------------------------------
* Mid-node keeper and edge assist
* ------------------------------------------------------------------------------
* The keeper is a mirror of rt_bias's reference from vmid, so its current no longer
* follows vmid. G2 switches it through a cascode, off while the channel is selected.
XPkeep  kp    vkeep vmid  vddh  sg13_hv_pmos w=1u l=4u
XPkeepc mid   g2    kp    vddh  sg13_hv_pmos w=1u l=0.5u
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
* NMOS cascodes at vmref, because G2 of a selected channel is kicked above vddh
* through M2 while the pull-downs' gates sit at vss. G2 falls in two steps. The
* weak pull-down alone takes it down over about 50 ns, so that most of M2's
* channel charge drains back through M1 to the input instead of onto the
* floating bus. About 80 ns later the strong one holds G2 at vss against the
* kicks of a switching deselected input.
XNg2c   g2    vmref ng2   vss   sg13_hv_nmos w=0.5u l=1.2u
XNg2    ng2   noff  vss   vss   sg13_hv_nmos w=0.5u l=1.2u
XNg2hc  g2    vmref ng2h  vss   sg13_hv_nmos w=3u l=0.6u
XNg2h   ng2h  hold  vss   vss   sg13_hv_nmos w=3u l=0.6u

* Delay of the strong hold, all between vss and vmref. The starved pull-up
* charges hold slowly, and the pull-down releases it in a few nanoseconds
* when the channel is selected.
XPhd1   offb  noff  vmref vddh  sg13_hv_pmos w=1u l=0.5u
XNhd1   offb  noff  vss   vss   sg13_hv_nmos w=1u l=0.6u
XPhd2   hold  offb  vmref vddh  sg13_hv_pmos w=0.3u l=6u
XNhd2   hold  offb  vss   vss   sg13_hv_nmos w=2u l=0.6u
XChold  hold  vss   cap_cmim w=6u l=6u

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
