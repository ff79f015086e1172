* ==============================================================================
* rt_pad.sp  series resistor, force switch and pad clamps
* ==============================================================================

.subckt rt_pad vddh vss outi pad bus fsw

* series resistor
XRS    outi  pad   vss   rppd  w=20u  l=7.4u                      ; 100 Ohm typical, 111 Ohm at wcs and 125 C

* force switch
* NMOS alone. A PMOS beside it, off at vmref, closed a loop from the buffer's
* output to its own input once outi rose a threshold above vmref, and at cold
* and vddh 3.6 V the buffer latched there with the bus and the observed input
* pulled above 2 V. An NMOS with its gate at vss stays off at any level.
XMFN   outi  fsw   bus   vss   sg13_hv_nmos w=300u l=0.6u ng=30  ; about 60 Ohm at ss, 3.0 V, 1.5 V, 125 C

* pad clamps
XMCP   pad   vss   vss   vss   sg13_hv_nmos w=100u l=0.6u ng=10  ; primary, 10 um fingers
XMCS   outi  vss   vss   vss   sg13_hv_nmos w=20u  l=0.6u ng=2   ; secondary behind XRS

.ends rt_pad
