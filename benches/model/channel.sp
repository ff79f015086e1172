rein-tap model fit: selected and deselected channel
* ==============================================================================
* channel.sp  channel on-resistance, leakage and capacitances
* ==============================================================================

.include @header@
.include @netlist@

* No KLU: with the drawn rt_bias extracted, its transient operating point stopped at
* the first time point at ss_cold (timestep too small on a node of the reference
* resistor's chain), and ran with the default solver or with the block's wiring
* capacitors left out

* ------------------------------------------------------------------------------
* Supplies, bias and mid-rail
* ------------------------------------------------------------------------------

Vdd      vddh   0      {vdd}
Vl       vddl   0      {vddl}
Xbias    vddh 0 ibuf ivmid vmid vkeep rt_bias
Xvmid    vddh 0 vmid vmref ivmid rt_vmid
* rt_bias's buffer output is mirrored in the buffer, so a diode stands in here
Xpd      ibuf ibuf vddh vddh sg13_hv_pmos w=4u l=2u
Ron      vddl   on     1k
Roff     off    0      1k

* ------------------------------------------------------------------------------
* Selected channel
* ------------------------------------------------------------------------------

* Both ends carry the same waveform 2 mV apart: plateaus at 0.1, 0.8, 1.0 and
* 1.5 V for the on-resistance, joined by 2 V/us ramps for the capacitance
Vsin     ins    0      pwl(0 0.101 200n 0.101 550n 0.801 750n 0.801 850n 1.001 1050n 1.001
+                          1300n 1.501 1500n 1.501 2200n 0.101)
Vsbus    buss   0      pwl(0 0.099 200n 0.099 550n 0.799 750n 0.799 850n 0.999 1050n 0.999
+                          1300n 1.499 1500n 1.499 2200n 0.099)
Xsel     ins    buss   vmid vmref vkeep on  vddh vddl 0 rt_channel

* The same channel held at 0.1, 0.8, 1.0 and 1.5 V with a 10 mV, 20 MHz sine on
* both ends, for the loss of its gate capacitance through the gate drive
Vwave    wave   0      sin(0 10m 20meg)
Vwin     inw    wave   pwl(0 0.1 200n 0.1 250n 0.8 450n 0.8 500n 1.0 700n 1.0 750n 1.5 950n 1.5)
Vwbus    busw   inw    0
Xwave    inw    busw   vmid vmref vkeep on  vddh vddl 0 rt_channel

* ------------------------------------------------------------------------------
* Deselected channel
* ------------------------------------------------------------------------------

* The input starts at 5.5 V with the bus at 0.8 V, so the operating point gives the
* leakage as in the leak bench. 5 ns edges down at 50 ns and up at 2400 ns give the
* coupled charge, and between them the bus follows the selected channel's ramps.
Vdin     ind    0      pwl(0 5.5 50n 5.5 55n 0.1 2400n 0.1 2405n 5.5)
Vdbus    busd   0      pwl(0 0.8 190n 0.8 200n 0.1 550n 0.8 750n 0.8 850n 1.0 1050n 1.0
+                          1300n 1.5 1500n 1.5 2200n 0.1 2250n 0.8)
Xdesel   ind    busd   vmid vmref vkeep off vddh vddl 0 rt_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* The operating point comes from a transient run with the supplies ramped over
* 5 us (optran), as in the ac bench
optran 0 0 0 10n 20u 5u
tran 1n 2700n 0 1n
wrdata channel_tran i(Vsin) i(Vsbus) v(ins) v(buss) i(Vdbus) v(ind) v(busd) i(Vwin) v(inw)
.endc
.end
