rein-tap model fit: buffer loop gain and input admittance
* ==============================================================================
* buffer.sp  buffer loop gain and input admittance at four levels
* ==============================================================================

.include @header@
.include @netlist@

.param vin=0.8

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

* Loop broken by a voltage in series with the feedback, as in the loop bench,
* so -v(outl)/v(innl) is the loop gain
Vinl     inl_s  0      {vin}
Rinl     inl_s  busl   1k
Xloop    busl innl outl padl vddh en_s enb_s fsw_s follower
Vinj     innl   outl   dc 0 ac 1

* Follower driven on its bus, for the input admittance
Vbusf    busf   0      dc {vin} ac 1
Xfol     busf outf outf padf vddh en_s enb_s fsw_s follower

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* The operating point comes from a transient run with the supply ramped (optran),
* given again after each reset. With the first Newton iteration allowed, the AC
* analysis found a point with the buffer dead and no loop gain.
foreach level 0.1 0.8 1.0 1.5
  alterparam vin=$level
  reset
  optran 0 0 0 10n 20u 5u
  ac dec 20 10 1g
  wrdata buffer_ac_$level v(outl) v(innl) v(outf) i(Vbusf)
end
.endc
.end
