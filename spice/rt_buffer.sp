* ==============================================================================
* rt_buffer.sp  two-stage Miller follower of the test bus
* ==============================================================================

.subckt rt_buffer vddh vss inp inn out en en_b ibias

* ------------------------------------------------------------------------------
* Bias and enable
* ------------------------------------------------------------------------------

* reference diode, 20 uA from rt_bias
XMB0   pb    pb    vddh  vddh  sg13_hv_pmos w=10u  l=1u   ng=2   ; unit of every PMOS source, 2 uA/um

* The series switch opens the sink path while disabled, so the pull-up does not
* fight rt_bias and pb sits at vddh with every PMOS source off.
XMS1   pb    en_b  sw    vddh  sg13_hv_pmos w=4u   l=0.5u ng=1    ; 20 uA with 60 mV drop
XMS2   pb    en    vddh  vddh  sg13_hv_pmos w=0.5u l=2u   ng=1    ; only holds pb at vddh, weak to keep the operating point tractable

* While disabled, pb sits at vddh and ibias, vcn and outi can sit at vss. Each
* PMOS between them gets a cascode with its gate on vss, whose source stops a
* threshold above vss, so no device holds the full rail when a node is kicked.
XMC1   sw    vss   ibias vddh  sg13_hv_pmos w=5u   l=0.5u ng=1    ; series switch's cascode

* cascode bias
XMB1   vcb   pb    vddh  vddh  sg13_hv_pmos w=10u  l=1u   ng=2   ; one unit, 20 uA
XMC2   vcn   vss   vcb   vddh  sg13_hv_pmos w=5u   l=0.5u ng=1    ; XMB1's cascode
XMB2   vcn   vcn   sb    vss   sg13_hv_nmos w=80u  l=2u   ng=4   ; density of XM3C so vcn tracks its gate
XRB    sb    vss   vss   rppd  w=1u   l=46u                      ; 12 kOhm, 0.24 V on the bottom mirror

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* tail
XMT    tail  pb    vddh  vddh  sg13_hv_pmos w=120u l=1u   ng=24  ; twelve units, 240 uA, in step with XCC

* The pair's well is tied to vddh. Body effect lifts its threshold near 0.1 V and
* keeps it saturated there, and costs little at 1.5 V where the source is near vddh.
* Each side is two instances for the common-centroid quad and independent mismatch.
XM1A   x     inp   tail  vddh  sg13_hv_pmos w=80u  l=1.5u ng=4   ; 120 um2, long L for gain at 0.1 V
XM1B   x     inp   tail  vddh  sg13_hv_pmos w=80u  l=1.5u ng=4   ; 120 um2, pair mate of XM1A
XM2A   d2    inn   tail  vddh  sg13_hv_pmos w=80u  l=1.5u ng=4   ; 120 um2, pair mate of XM1A
XM2B   d2    inn   tail  vddh  sg13_hv_pmos w=80u  l=1.5u ng=4   ; 120 um2, pair mate of XM1A

* cascoded mirror load
XM3C   d2    vcn   s3    vss   sg13_hv_nmos w=480u l=2u   ng=24  ; long L for the output resistance at x
XM4C   x     vcn   s4    vss   sg13_hv_nmos w=480u l=2u   ng=24  ; mate of XM3C
XM3    s3    d2    vss   vss   sg13_hv_nmos w=120u l=1.2u ng=12  ; 144 um2, low gm so its mismatch stays small at the input
XM4    s4    d2    vss   vss   sg13_hv_nmos w=120u l=1.2u ng=12  ; mate of XM3

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* XM5 runs near weak inversion so that it keeps a gain of about 5 at 0.1 V and 125 C.
XM5    out   x     vss   vss   sg13_hv_nmos w=3000u l=0.6u ng=150 ; 1 mA at 0.3 uA/um
XM6    oc    pb    vddh  vddh  sg13_hv_pmos w=500u l=1u   ng=100 ; fifty units, 1 mA for 20 V/us at the pad
XMC6   out   vss   oc    vddh  sg13_hv_pmos w=100u l=0.5u ng=20 ; XM6's cascode, narrow because at the top of the range it is in triode and its channel loads out

* compensation
* XCC is made large against XM5's gate so that the output pole is split well
* clear of the crossover. The tail grows with it to hold gm1/Cc, and so the
* bandwidth and slew rate, and XRZ keeps the zero near the crossover.
XRZ    x     xc    vss   rppd  w=2u   l=20u                      ; 2.6 kOhm, zero near the crossover
XCC    xc    out   cap_cmim w=41u l=41u                          ; 2.5 pF

* disable clamp
* The Miller capacitor kicks x below vss when outi moves, so the clamp's gate
* must stay well below vddh. XMS4 lifts it to a threshold below en_b while
* disabled, and XMS5 grounds it once ibias carries current.
XMS3   x     dis   vss   vss   sg13_hv_nmos w=4u   l=0.6u ng=1    ; holds XM5 off while disabled
XMS4   en_b  en_b  dis   vss   sg13_hv_nmos w=1u   l=0.6u ng=1
XMS5   dis   ibias vss   vss   sg13_hv_nmos w=0.5u l=4u   ng=1    ; weak, so XMS4 wins while ibias falls

.ends rt_buffer
