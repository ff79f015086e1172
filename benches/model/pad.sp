rein-tap model fit: pad resistor, force path, pad and wire capacitance
* ==============================================================================
* pad.sp  series resistor, force path and pad capacitance
* ==============================================================================

.include @header@
.include @netlist@

Vdd      vddh   0      {vdd}

* ------------------------------------------------------------------------------
* Series resistor and pad capacitance, force switch off
* ------------------------------------------------------------------------------

* 2 mV across the resistor at 0.8 V, and the AC current into the pad
Vro      outr   0      0.801
Vrp      padr   0      dc 0.799 ac 1
Vrb      busr   0      0.8
Rfr      fswr   0      1k
Xr       vddh 0 outr padr busr fswr rt_pad

* ------------------------------------------------------------------------------
* Force path at 0.1, 0.8 and 1.5 V, switch on and outi free
* ------------------------------------------------------------------------------

* The force switch's gate takes vddh from its level shifter in the core
.subckt force pad bus vddh
Rff      vddh   fsw    1k
Xf       vddh 0 outi pad bus fsw rt_pad
.ends force

Vfplo    padlo  0      0.101
Vfblo    buslo  0      0.099
Xflo     padlo  buslo  vddh force
Vfpmd    padmd  0      0.801
Vfbmd    busmd  0      0.799
Xfmd     padmd  busmd  vddh force
Vfphi    padhi  0      1.501
Vfbhi    bushi  0      1.499
Xfhi     padhi  bushi  vddh force

* ------------------------------------------------------------------------------
* Wire capacitance at this corner
* ------------------------------------------------------------------------------

* The core's estimated wire loads are cparasitic, which the corner scales
Vwire    wire   0      dc 0 ac 1
XCwire   wire   0      cparasitic c=1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
wrdata pad_dc i(Vro) i(Vfblo) i(Vfbmd) i(Vfbhi)
ac lin 3 1meg 21meg
wrdata pad_ac i(Vrp) i(Vwire)
.endc
.end
