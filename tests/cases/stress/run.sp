stress parser deck with two subcircuit levels
* ==============================================================================
* run.sp  hierarchical deck for the stress tests
* ==============================================================================
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.param wtop=2u
.include cells.spice

Xdut a b c d pair
XM4 f e 0 0 sg13_hv_pmos w={wtop * 2} l = 0.5u ng=1 ; top-level device

* Sources
Va a 0 1.0
Vb b 0 0.2
Vc c 0 0
Vd d 0 0.5
Ve e 0 0
Vf f 0 0.5

.control
set num_threads=1
tran 1n 4n
write run.raw
.endc
.end
