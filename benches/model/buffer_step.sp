rein-tap model fit: buffer offset and slew rate
* ==============================================================================
* buffer_step.sp  buffer offset at four levels and slew rate
* ==============================================================================

.include @header@
.include @netlist@

* ------------------------------------------------------------------------------
* Supplies and logic
* ------------------------------------------------------------------------------

Vdd      vddh   0      {vdd}
Ven      en_s   0      {vdd}
Venb     enb_s  0      0
Vfsw     fsw_s  0      0

* ------------------------------------------------------------------------------
* Buffer with rt_pad and the tester
* ------------------------------------------------------------------------------

.subckt follower bus inn outi pad vddh en_s enb_s fsw_s
Ren      en_s   en     1k
Renb     enb_s  en_b   1k
Rfsw     fsw_s  fsw    1k
* No vmid here: the keeper reference runs from vddh
Xbias    vddh 0 ibuf ivmid vddh vkeep rt_bias
Rvmid    vddh   ivmid  100k
Xbuf     vddh 0 bus inn outi en en_b ibuf rt_buffer
Xpad     vddh 0 outi pad bus fsw rt_pad
Cpad     pad    0      30p
Rpad     pad    0      100k
.ends follower

* Plateaus of 1 us at 0.1, 0.8, 1.0 and 1.5 V for the offset, then steps down to
* 0.2 V and up to 1.4 V with 1 ns edges for the slew rate
Vstep    step_s 0      pwl(0 0.1 1u 0.1 1.01u 0.8 2u 0.8 2.01u 1.0 3u 1.0 3.01u 1.5
+                          4u 1.5 4.001u 0.2 4.5u 0.2 4.501u 1.4)
Rstep    step_s bus    1k
Xfol     bus out out pad vddh en_s enb_s fsw_s follower

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* The operating point comes from a transient run with the supply ramped (optran)
optran 0 0 0 10n 20u 5u
tran 1n 5u
wrdata buffer_step v(bus) v(out) v(pad)
.endc
.end
