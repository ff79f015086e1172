* offstate_channel.sp  device stress of one deselected channel under a 5.5 V square

.include spice/rt_vmid.sp
.include spice/rt_bias.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Supplies ramp from zero and the run starts from zero (uic), as in the core's
* offstate bench
Vdd     vddh  0     pwl(0 0 100n {vdd})
Vl      vddl  0     pwl(0 0 100n {vddl})
Xbias   vddh  0     ibuf  ivmid vmid vkeep rt_bias
Xvmid   vddh  0     vmid  vmref ivmid rt_vmid
* rt_bias's buffer output is mirrored in the buffer, so a diode stands in here
Xpd     ibuf  ibuf  vddh  vddh  sg13_hv_pmos w=4u l=2u

* ------------------------------------------------------------------------------
* Channel, deselected, beside a bus that a selected 0.8 V input holds
* ------------------------------------------------------------------------------
Ron     on    0     1k
* in is quiet for 1 us, then a 2 MHz square with 5 ns edges for two periods
Vs      s     0     pulse(0 5.5 1u 5n 5n 245n 500n)
Rs      s     in    1k
Vbus    b     0     0.8
Rbus    b     bus   1k
* Buffer input, three other channels and the bus wire
XCbus   bus   0     cparasitic c=1.5p
XCin    in    0     cparasitic c=30f

Xch     in    bus   vmid  vmref vkeep on    vddh vddl 0 rt_channel

.control
set num_threads=1
set filetype=binary
save all
tran 1n 2u uic
meas tran quiet avg v(bus) from=0.8u to=1u
let dev = abs(v(bus) - quiet)
meas tran peak max dev from=1u to=2u
let bus_mv = peak*1000
echo "bus_disturb_mv = $&bus_mv"
* How far mid strays from vmid on the square's high plateaus, where the keeper holds it
let droop = abs(v(vmid) - v(xch.mid))
meas tran droop_first max droop from=1.05u to=1.25u
meas tran droop_second max droop from=1.55u to=1.75u
let mid_droop = max(droop_first, droop_second)*1000
echo "mid_droop_mv = $&mid_droop"
write offstate.raw
.endc
.end
