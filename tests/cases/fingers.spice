* three fingers of one device in both orientations, a lone device, a dummy and a capacitor
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.6u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.6u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.6u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1.2u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=3p pd=8u as=3p ps=8u w=2u l=0.6u pre_layout=0
X5 a b cap_cmim w=5u l=5u
Cw0 a vss 1.5e-15
.ends cell
