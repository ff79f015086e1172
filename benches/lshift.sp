* lshift.sp  flip delay of the latch level shifters both ways

.include spice/rt_ls.sp
.include spice/rt_channel.sp
.include spice/rt_vmid.sp
.include spice/rt_bias.sp

Vdd     vddh  0     {vdd}
Vl      vddl  0     {vddl}

* ------------------------------------------------------------------------------
* Logic drive
* ------------------------------------------------------------------------------
Vlg     lg    0     pulse(0 {vddl} 200n 1n 1n 299n 600n)
Rls     lg    lsin  1k
Rch     lg    chon  1k

* ------------------------------------------------------------------------------
* Level shifter with its buffer-enable load
* ------------------------------------------------------------------------------
Xls     lsin  out   outb  vddh vddl vmref 0 rt_ls
* Force-switch gates and buffer enable, about 0.3 pF in all
XCo     out   0     cparasitic c=300f
XCob    outb  0     cparasitic c=300f

* ------------------------------------------------------------------------------
* Channel latch, passing 0.8 V onto a loaded bus
* ------------------------------------------------------------------------------
Xbias   vddh  0     ibuf  ivmid rt_bias
Xvmid   vddh  0     vmid  vmref ivmid rt_vmid
Xpd     ibuf  ibuf  vddh  vddh  sg13_hv_pmos w=4u l=2u
Vs      s     0     0.8
Rs      s     in    1k
Xch     in    bus   vmid  vmref chon  vddh vddl 0 rt_channel
Rbus    bus   0     100k
XCbus   bus   0     cparasitic c=1.5p

.control
set num_threads=1
save v(lsin) v(out) v(chon) v(xch.b) v(xch.g2)
tran 0.05n 800n
meas tran lsrise trig v(lsin) val=0.54 rise=1 targ v(out) val=1.5 rise=1
meas tran lsfall trig v(lsin) val=0.54 fall=1 targ v(out) val=1.5 fall=1
meas tran chrise trig v(chon) val=0.54 rise=1 targ v(xch.b) val=1.5 rise=1
meas tran chfall trig v(chon) val=0.54 fall=1 targ v(xch.b) val=1.5 fall=1
meas tran g2rise trig v(chon) val=0.54 rise=1 targ v(xch.g2) val=2.7 rise=1
let worst = max(max(lsrise, lsfall), max(chrise, chfall))*1e9
let g2 = g2rise*1e9
echo "g2_rise_ns = $&g2"
echo "delay_ns = $&worst"
.endc
.end
