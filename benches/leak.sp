* leak.sp  bus leakage of an open channel with 5.5 V at its input

.include spice/rt_channel.sp
.include spice/rt_vmid.sp
.include spice/rt_bias.sp
.param vbus=0.8

* KLU solves the matrix: the same figure to every printed digit in half of the
* CPU time (ss_cold)
.option klu

Vdd     vddh  0     {vdd}
Vl      vddl  0     {vddl}
Ron     on    0     1k
Vs      s     0     5.5
Rs      s     in    1k
Vbus    bus   0     {vbus}

Xbias   vddh  0     ibuf  ivmid vmid vkeep rt_bias
Xvmid   vddh  0     vmid  vmref ivmid rt_vmid
Xch     in    bus   vmid  vmref vkeep on    vddh vddl 0 rt_channel
* rt_bias's buffer output is mirrored in the buffer, so a diode stands in here
Xpd     ibuf  ibuf  vddh  vddh  sg13_hv_pmos w=4u l=2u

.control
set num_threads=1
* The operating point comes from a transient run with the supplies ramped over
* 5 us (optran), as in the ac bench, where Newton's iterations on the core did
* not converge reliably. A dc sweep after optran gave zero node voltages past its
* first point, so each bus level gets its own operating point.
optran 0 0 0 10n 20u 5u

* Bus over the selected range, since the leakage is least near 0.8 V
let worst = 0
foreach level 0.1 0.2 0.4 0.8 1.2 1.5
  alterparam vbus=$level
  reset
  op
  let leak = abs(i(Vbus))*1e9
  echo "leak at $level V: $&leak nA"
  if leak > worst
    let worst = leak
  end
end
echo "bus_na = $&worst"
.endc
.end
