# rein-tap

rein-tap is the analog test bus of a 5 V buck and charger power-management chip in
IHP SG13G2. It connects one of four internal nodes (in0 to in3) to an ESD-protected
analog pad, so that a production tester can watch the node at switching speed through a
unity-gain buffer (observe mode) or drive a trim voltage into it from the pad (force mode).
Each input passes through a stacked pair of thick-oxide NMOS switches with staggered gate
bias, so that a deselected input can swing from 0 to 5.5 V while no device sees more than
3.6 V. A 1.2 V sequencer makes every change break-before-make.

```
           rt_channel (x4)                               rt_buffer            rt_pad
 in0 --M1--mid--M2--+                                  +--------+    100 Ohm rppd
       G1   |   G2  |                                  |        |--outi--/\/\--+-- pad
    keeper, assist  +------------------ bus ---------->| +      |   |          |
 in1 ... in3 -------+                              +-->| -      |   |       ggNMOS
                    |                              |   +--------+   |
                    +<---------- force switch <----+----------------+
 rt_vmid: vmid (G1 off level, keeper and assist rail) and vmref (gate reference)
 rt_bias: buffer and vmid bias      rt_ls: buffer enable and force switch drive
 rt_seq: ch_on[3:0], buf_en, force_on from clk, rst_n, sel[1:0], obs_en, force_en
```

## Results

The table below gives the figures of the schematic, from `signoff run signoff/reintap.toml`
in CI (transistors, kit models, estimated wire loads). Nothing is drawn or extracted yet,
so no figure comes from an extracted layout. Limits are the specification's.

RESULTS_TABLE

Figures still unmet, and parts not yet built, are listed with their reasons in
`signoff/pending`, which CI prints.

## Building and signing off

The project needs these tools on the machine: ngspice, Icarus Verilog, Yosys with the
IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`,
the group's sign-off command. Only a run of `signoff` whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, the main job (installation, build, tests and sign-off) is

    .ci/run

and the test command, which `.ci/run` calls, is

    make test

`make test` runs the measurement code's tests (pytest) and then `signoff run
signoff/reintap.toml`, whole.

| Target | What it does |
|---|---|
| `make synth` | synthesises the sequencer to sg13g2_stdcell and writes its SPICE netlist |
| `make sim CORNER=ss_hot TEMP=-40 BENCH=settle` | one bench at one corner (default: the function bench at tt) |
| `make stress` | the off-state and force benches, with the stress figure of every device |
| `make mc` | the DC-error bench over 30 mismatch samples at 0.1, 0.8 and 1.5 V |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus |
| `make test` | the tests and the whole sign-off |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the levels rt_core and rt_top |
| `rtl/` | the sequencer and its testbenches |
| `benches/` | ngspice decks, one a bench |
| `measure/` | settling-time and device-stress measurement (Python) |
| `scripts/` | synthesis, SPICE conversion of the sequencer, logic bench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and converter, test inputs, planted faults |
| `doc/` | design review and design notes |
