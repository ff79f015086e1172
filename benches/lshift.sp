* lshift.sp  flip delay and device stress of the level shifters both ways

.include spice/rt_ls.sp
.include spice/rt_channel.sp
.include spice/rt_pad.sp
.include spice/rt_vmid.sp
.include spice/rt_bias.sp

* KLU solves the matrix: the same delays to every printed digit in a sixth of the
* CPU time (ss_cold, 3.6 V)
.option klu

Vdd     vddh  0     {vdd}
Vl      vddl  0     {vddl}

* ------------------------------------------------------------------------------
* Logic drive
* ------------------------------------------------------------------------------
Vlg     lg    0     pulse(0 {vddl} 200n 1n 1n 299n 600n)
Rls     lg    lsin  1k
Rch     lg    chon  1k

* ------------------------------------------------------------------------------
* Level shifter driving the force switch
* ------------------------------------------------------------------------------
* The tester holds the pad and the forced node at 0.1 V, the lowest level of
* the selected range
Xls     lsin  fsw   fswx  fswh  fswbh fswb  vddh vddl vmref 0 rt_ls
Xpad    vddh  0     outi  pad   fbus  fsw   rt_pad
Vf      f     0     0.1
Rf      f     fbus  1k
Vt      t     0     0.1
Rt      t     pad   50
Cload   pad   0     30p
Rload   pad   0     100k

* ------------------------------------------------------------------------------
* Channel passing 0.8 V onto the bus
* ------------------------------------------------------------------------------
Xbias   vddh  0     ibuf  ivmid vmid vkeep rt_bias
Xvmid   vddh  0     vmid  vmref ivmid rt_vmid
Xpd     ibuf  ibuf  vddh  vddh  sg13_hv_pmos w=4u l=2u
Vs      s     0     0.8
Rs      s     in    1k
Xch     in    bus   vmid  vmref vkeep chon  vddh vddl 0 rt_channel
Rbus    bus   0     100k
XCbus   bus   0     cparasitic c=1.5p

.control
set num_threads=1
set filetype=binary
save all
* The operating point comes from a transient run with the supplies ramped over
* 5 us (optran), because a plain one fails to converge at some corners
optran 0 0 0 10n 20u 5u
tran 0.05n 800n
meas tran supply find v(vddh) at=100n
let half = supply/2
meas tran lsrise trig v(lsin) val=0.54 rise=1 targ v(fsw) val=$&half rise=1
meas tran lsfall trig v(lsin) val=0.54 fall=1 targ v(fsw) val=$&half fall=1
meas tran chrise trig v(chon) val=0.54 rise=1 targ v(xch.swb) val=$&half fall=1
meas tran chfall trig v(chon) val=0.54 fall=1 targ v(xch.swb) val=$&half rise=1
meas tran g2rise trig v(chon) val=0.54 rise=1 targ v(xch.g2) val=2.7 rise=1
let tenth = supply/10
meas tran g2fall trig v(chon) val=0.54 fall=1 targ v(xch.g2) val=$&tenth fall=1
let worst = max(max(lsrise, lsfall), max(chrise, chfall))*1e9
let g2 = g2rise*1e9
let g2f = g2fall*1e9
echo "g2_rise_ns = $&g2"
echo "g2_fall_ns = $&g2f"
echo "delay_ns = $&worst"
write lshift.raw
.endc
.end
