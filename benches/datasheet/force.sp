rein-tap datasheet force resistance
* ==============================================================================
* force.sp  pad-to-node resistance at nine levels
* ==============================================================================

.include spice/rt_core.sp

* ------------------------------------------------------------------------------
* Supplies and enables
* ------------------------------------------------------------------------------
* Supplies ramp from zero and the run starts from zero (uic), because a plain
* operating point of the whole core does not converge reliably. Force mode on
* in0 is set once at 300 ns and then held by a logic-level source.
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
* Levels 0.1 to 1.5 V in steps of 0.175 V every 450 ns from 0.6 us; at each,
* 150 ns quiet, then 150 ns of +100 uA and 150 ns of -100 uA into in0
Vs0     s0    0     pwl(0 0.1 1.05u 0.1 1.06u 0.275 1.5u 0.275 1.51u 0.45 1.95u 0.45 1.96u 0.625
+ 2.4u 0.625 2.41u 0.8 2.85u 0.8 2.86u 0.975 3.3u 0.975 3.31u 1.15 3.75u 1.15 3.76u 1.325
+ 4.2u 1.325 4.21u 1.5)
Rs0     s0    in0   1k
Iinj    0     in0   pwl(0 0 0.75u 0 0.76u 100u 0.9u 100u 0.91u -100u 1.05u -100u 1.06u 0
+ 1.2u 0 1.21u 100u 1.35u 100u 1.36u -100u 1.5u -100u 1.51u 0
+ 1.65u 0 1.66u 100u 1.8u 100u 1.81u -100u 1.95u -100u 1.96u 0
+ 2.1u 0 2.11u 100u 2.25u 100u 2.26u -100u 2.4u -100u 2.41u 0
+ 2.55u 0 2.56u 100u 2.7u 100u 2.71u -100u 2.85u -100u 2.86u 0
+ 3u 0 3.01u 100u 3.15u 100u 3.16u -100u 3.3u -100u 3.31u 0
+ 3.45u 0 3.46u 100u 3.6u 100u 3.61u -100u 3.75u -100u 3.76u 0
+ 3.9u 0 3.91u 100u 4.05u 100u 4.06u -100u 4.2u -100u 4.21u 0
+ 4.35u 0 4.36u 100u 4.5u 100u 4.51u -100u 4.65u -100u)
Vs1     s1    0     0.1
Rs1     s1    in1   1k
Vs2     s2    0     0.1
Rs2     s2    in2   1k
Vs3     s3    0     0.1
Rs3     s3    in3   1k
Cload   pad   0     30p
Rload   pad   0     100k
Vforce  fv    0     pwl(0 0.1 1.05u 0.1 1.06u 0.275 1.5u 0.275 1.51u 0.45 1.95u 0.45 1.96u 0.625
+ 2.4u 0.625 2.41u 0.8 2.85u 0.8 2.86u 0.975 3.3u 0.975 3.31u 1.15 3.75u 1.15 3.76u 1.325
+ 4.2u 1.325 4.21u 1.5)
Rforce  fv    fr    50
Srelay  fr    pad   rl    0     relay
Vrelay  rl    0     pwl(0 0 0.6u 0 0.61u 1)
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

Xdut    in0 in1 in2 in3 pad ch0 ch1 ch2 ch3 ben frc vddh vddl 0 rt_core

.control
set num_threads=1
save v(pad) v(in0) vforce#branch
tran 2n 4.65u uic
let drop = v(pad) - v(in0)

* Ron at the end of each +100 uA and -100 uA step
let k = 0
while k < 9
  let level = 0.1 + 0.175*k
  let tp = (0.89 + 0.45*k)*1e-6
  let tn = (1.04 + 0.45*k)*1e-6
  meas tran dp find drop at=$&tp
  meas tran dn find drop at=$&tn
  meas tran ip find i(Vforce) at=$&tp
  meas tran in find i(Vforce) at=$&tn
  let ron = abs((dp - dn)/(ip - in))
  echo "sheet_level $&level ron_ohm $&ron"
  let k = k + 1
end
.endc
.end
