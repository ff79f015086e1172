* ==============================================================================
* rt_ls.sp  cascoded latch level shifter from vddl logic to vddh
* ==============================================================================

.subckt rt_ls in out outb outh outbh outbm vddh vddl vmref vss

* ------------------------------------------------------------------------------
* Logic-side inverter
* ------------------------------------------------------------------------------
XPinv   inb   in    vddl  vddl  sg13_lv_pmos w=1u l=0.13u
XNinv   inb   in    vss   vss   sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* About 1 uA sets vncas a PMOS threshold below vddh and vcas an NMOS threshold
* above vss. The sources of the vcas cascodes stay above vcas and those of the
* vncas cascodes below vncas, so no latch or gate node reaches the far rail.
XPncas  vncas vncas vddh  vddh  sg13_hv_pmos w=4u l=1u
XPbias  vcas  vss   vncas vddh  sg13_hv_pmos w=0.3u l=20u
XNcas   vcas  vcas  vss   vss   sg13_hv_nmos w=20u l=0.6u
XCncas  vncas vss   cap_cmim w=12u l=12u
XCcas   vcas  vss   cap_cmim w=12u l=12u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* A pull-down that turns off kicks ma or mb below vss. Those nodes touch only
* cascodes, and the cross-coupled gates sit on ha and hb above vcas.
XPla    ha    hb    vddh  vddh  sg13_hv_pmos w=2u l=0.5u
XPlb    hb    ha    vddh  vddh  sg13_hv_pmos w=2u l=0.5u
* Wells tied to the sources, so the floor of ha and hb is vcas plus an unshifted threshold
XPca    ma    vcas  ha    ha    sg13_hv_pmos w=12u l=0.5u ng=2
XPcb    mb    vcas  hb    hb    sg13_hv_pmos w=12u l=0.5u ng=2
XNca    ma    vncas la    vss   sg13_hv_nmos w=12u l=0.6u
XNcb    mb    vncas lb    vss   sg13_hv_nmos w=12u l=0.6u
* Sized against XPla at ss_cold with vddl 1.08 V and vddh 3.6 V
XNla    la    in    vss   vss   sg13_hv_nmos w=24u l=0.6u ng=2
XNlb    lb    inb   vss   vss   sg13_hv_nmos w=24u l=0.6u ng=2

* Copies of ma and mb below vncas. A copy falls only after its latch node has
* fallen through vncas, while ha has already turned its output stage's PMOS on,
* so every output stage pulls up before its pull-down lets go.
XNfa    ma    vncas ca    vss   sg13_hv_nmos w=2u l=0.6u
XNsa    ca    vcas  vss   vss   sg13_hv_nmos w=0.5u l=2u
XNfb    mb    vncas cb    vss   sg13_hv_nmos w=2u l=0.6u
XNsb    cb    vcas  vss   vss   sg13_hv_nmos w=0.5u l=2u

* ------------------------------------------------------------------------------
* Off state without vddl
* ------------------------------------------------------------------------------
* det rises while vddl is below about 0.7 V and holds the latch off. The
* capacitor lifts det with a fast vddh ramp before the latch can decide, and
* the two diodes keep det below 2 V.
XPdet   det   vss   vncas vddh  sg13_hv_pmos w=0.3u l=20u
XNdet   det   vddl  vss   vss   sg13_hv_nmos w=1u l=0.6u
XNdd1   det   det   detd  vss   sg13_hv_nmos w=1u l=0.6u
XNdd2   detd  detd  vss   vss   sg13_hv_nmos w=1u l=0.6u
XCdet   vddh  det   cap_cmim w=5u l=5u
* Wins against XPlb when vddl is lost with the latch on
XNhold  lb    det   vss   vss   sg13_hv_nmos w=12u l=0.6u

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------
* outh and outbh swing between vcas plus a threshold and vddh. They drive PMOS
* gates whose sources or drains reach vddh, such as the buffer's pb hold and
* the channel's G1 and G2 pull-ups and parking devices.
XPo     outh  ha    vddh  vddh  sg13_hv_pmos w=8u l=0.5u
XPoc    out   vcas  outh  outh  sg13_hv_pmos w=16u l=0.5u ng=2
XNoc    out   vncas outl  vss   sg13_hv_nmos w=8u l=0.6u
XNo     outl  ca    vss   vss   sg13_hv_nmos w=8u l=0.6u

XPob    outbh hb    vddh  vddh  sg13_hv_pmos w=8u l=0.5u
XPobc   outb  vcas  outbh outbh sg13_hv_pmos w=16u l=0.5u ng=2
XNobc   outb  vncas outbl vss   sg13_hv_nmos w=8u l=0.6u
XNob    outbl cb    vss   vss   sg13_hv_nmos w=8u l=0.6u
* Starts pulling outb down as in rises, before hb turns XPob off, so that the
* flip of out cannot lift outb above vddh through the shared cascode gates. The
* cascode is diode-connected, so this branch puts no kick on vncas.
XNeac   outb  outb  outbe vss   sg13_hv_nmos w=4u l=0.6u
XNea    outbe in    vss   vss   sg13_hv_nmos w=4u l=0.6u

* ------------------------------------------------------------------------------
* Off level between vss and vmref
* ------------------------------------------------------------------------------
* outbm is vmref while in is low, for the G2 pull-down and the force PMOS gate
XPm     qm    out   vmref vddh  sg13_hv_pmos w=4u l=0.5u
XPmc    outbm vss   qm    vddh  sg13_hv_pmos w=4u l=0.5u
XNm     outbm cb    vss   vss   sg13_hv_nmos w=8u l=0.6u

.ends rt_ls
