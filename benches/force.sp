* force.sp  pad-to-node resistance in force mode at three levels

.include spice/rt_core.sp
.include spice/rt_leaves.sp

* KLU solves the matrix: the same figure to every printed digit in nine tenths of the
* CPU time (ss_cold)
.option klu

* ------------------------------------------------------------------------------
* Supplies and enables
* ------------------------------------------------------------------------------
* Supplies ramp from zero and the run starts from zero (uic), because a plain
* operating point of the whole core does not converge reliably. Force mode on
* in0 is set once at 300 ns and then held, so the enables come from a logic-level
* source instead of the sequencer, which would not act again in this run.
Vdd     vddh  0     pwl(0 0 100n {vdd})
Vl      vddl  0     pwl(0 0 100n {vddl})
Vfon    fon   0     pwl(0 0 300n 0 301n {vddl})
Rch0    fon   ch0   1k
Rfrc    fon   frc   1k
Rbuf    ben   0     1k
Rch1    ch1   0     1k
Rch2    ch2   0     1k
Rch3    ch3   0     1k

* ------------------------------------------------------------------------------
* Node and tester
* ------------------------------------------------------------------------------
* Levels 0.1, 0.8 and 1.5 V from 0.6, 1.05 and 1.5 us; at each, 150 ns quiet,
* then 150 ns of +100 uA and 150 ns of -100 uA into in0
Vs0     s0    0     pwl(0 0.1 1.05u 0.1 1.06u 0.8 1.5u 0.8 1.51u 1.5)
Rs0     s0    in0   1k
Iinj    0     in0   pwl(0 0 0.75u 0 0.76u 100u 0.9u 100u 0.91u -100u 1.05u -100u 1.06u 0
+ 1.2u 0 1.21u 100u 1.35u 100u 1.36u -100u 1.5u -100u 1.51u 0
+ 1.65u 0 1.66u 100u 1.8u 100u 1.81u -100u 1.95u -100u)
Vs1     s1    0     0.1
Rs1     s1    in1   1k
Vs2     s2    0     0.1
Rs2     s2    in2   1k
Vs3     s3    0     0.1
Rs3     s3    in3   1k
Cload   pad   0     30p
Rload   pad   0     100k
Vforce  fv    0     pwl(0 0.1 1.05u 0.1 1.06u 0.8 1.5u 0.8 1.51u 1.5)
Rforce  fv    fr    50
Srelay  fr    pad   rl    0     relay
Vrelay  rl    0     pwl(0 0 0.6u 0 0.61u 1)
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

Xdut    in0 in1 in2 in3 pad ch0 ch1 ch2 ch3 ben frc vddh vddl 0 rt_core

.control
set num_threads=1
set filetype=binary
save all
tran 2n 1.95u uic
let drop = v(pad) - v(in0)
let worst = 0
foreach start 0.6 1.05 1.5
  let tp = ($start + 0.29)*1e-6
  let tn = ($start + 0.44)*1e-6
  meas tran dp find drop at=$&tp
  meas tran dn find drop at=$&tn
  meas tran ip find i(Vforce) at=$&tp
  meas tran in find i(Vforce) at=$&tn
  let ron = abs((dp - dn)/(ip - in))
  echo "ron_from_$start = $&ron Ohm"
  if ron > worst
    let worst = ron
  end
end
echo "ron_ohm = $&worst"
write force.raw
.endc
.end
