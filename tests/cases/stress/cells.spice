* ==============================================================================
* cells.spice  subcircuits of the stress parser deck
* ==============================================================================

.SUBCKT leg x y z params: wn=1u
XM1 x y mid z sg13_hv_nmos w={wn} l=0.6u
XM2 mid y z z
+ sg13_hv_nmos w={wn} l=0.6u
.ENDS leg

.subckt pair p q r s
Xleg p q r leg wn=1.5u
* thin-oxide device beside the leg
XM3 s q 0 0 sg13_lv_nmos w=0.5u l=0.13u
XR1 p r 0 rppd w=0.5u l=2u $ resistor, not judged
.ends
