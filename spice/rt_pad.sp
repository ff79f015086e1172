* ==============================================================================
* rt_pad.sp  series resistor, force switch and pad clamps
* ==============================================================================

.subckt rt_pad vddh vss outi pad bus fsw fswb

* series resistor
XRS    outi  pad   vss   rppd  w=20u  l=7.4u                      ; 100 Ohm typical, 111 Ohm at wcs and 125 C

* force switch
* fswb comes from the force level shifter and is off at vmref rather than vddh,
* because the bus floats in the dead time and a channel's turn-off charge can
* pull it below vss (-0.39 V was seen with a fast G2 fall), which with vddh on
* the gate puts 4 V on the oxide.
XMFN   outi  fsw   bus   vss   sg13_hv_nmos w=120u l=0.6u ng=12  ; with XMFP 66 Ohm at ss, 3.0 V, 1.5 V, 125 C
XMFP   outi  fswb  bus   vddh  sg13_hv_pmos w=240u l=0.5u ng=24  ; twice XMFN for the 1.5 V end

* pad clamps
XMCP   pad   vss   vss   vss   sg13_hv_nmos w=100u l=0.6u ng=10  ; primary, 10 um fingers
XMCS   outi  vss   vss   vss   sg13_hv_nmos w=20u  l=0.6u ng=2   ; secondary behind XRS

.ends rt_pad
