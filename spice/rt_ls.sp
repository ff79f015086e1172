* ==============================================================================
* rt_ls.sp  latch level shifter from vddl logic to vddh
* ==============================================================================

.subckt rt_ls in out outb vddh vddl vmref vss

* ------------------------------------------------------------------------------
* Logic-side inverter
* ------------------------------------------------------------------------------
XPinv   inb   in    vddl  vddl  sg13_lv_pmos w=1u l=0.13u
XNinv   inb   in    vss   vss   sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
XPla    a     b     vddh  vddh  sg13_hv_pmos w=0.5u l=2u
XPlb    b     a     vddh  vddh  sg13_hv_pmos w=0.5u l=2u
* Cascodes at vmref keep the logic-gated pull-downs off the full vddh, since
* their gates dip below ground when vddl collapses
XNlac   a     vmref na    vss   sg13_hv_nmos w=6u l=0.6u
XNlbc   b     vmref nb    vss   sg13_hv_nmos w=6u l=0.6u
* Only 0.3 V of overdrive at ss_cold and vddl 1.08 V, so the pull-downs are wide
XNla    na    in    vss   vss   sg13_hv_nmos w=6u l=0.6u
XNlb    nb    inb   vss   vss   sg13_hv_nmos w=6u l=0.6u

* ------------------------------------------------------------------------------
* Off state without vddl
* ------------------------------------------------------------------------------
XPdet   p     vss   vddh  vddh  sg13_hv_pmos w=0.3u l=20u
XNdet   p     vddl  vss   vss   sg13_hv_nmos w=1u l=0.6u
XNhold  nb    p     vss   vss   sg13_hv_nmos w=2u l=0.6u

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* outb and out drive the buffer's enables and the force switch
XPob    outb  b     vddh  vddh  sg13_hv_pmos w=8u l=0.5u
XNob    outb  b     vss   vss   sg13_hv_nmos w=4u l=0.6u
XPo     out   outb  vddh  vddh  sg13_hv_pmos w=16u l=0.5u ng=2
XNo     out   outb  vss   vss   sg13_hv_nmos w=8u l=0.6u

.ends rt_ls
