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

The table below gives the worst figure of each row over the four corners (tt, ss_cold,
ss_hot and ff_hot) and every level the row names. Every figure comes from the schematic
(transistors with the kit's models, junction areas and estimated wire loads), from the
`signoff run signoff/reintap.toml` that `.ci/run` made on a clean clone of this tree,
which took 31 minutes on 8 cores and ended `SIGNOFF OPEN`. Nothing is drawn or
extracted yet, so no figure comes from an extracted layout, although the specification
asks for extracted transistors in the bandwidth and phase margin rows. Limits are the specification's, and rows marked own row are the project's.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Observe bandwidth, input to pad (lowest of 0.1, 0.8, 1.5 V) | at least 15 MHz | 19.1 MHz | ss_hot | met |
| Settling after a select change, dead time included | at most 400 ns | 334 ns | ss_cold | met |
| DC error before trim, mean and 3 sigma over 30 samples | within 12 mV | -5.8 mV | ff_hot, 1.5 V | met |
| Off-state disturbance at the pad | at most 5 mV | 0.32 mV | ff_hot, 3.6 V | met |
| Off-state device stress (reported to 1 mV) | at most 3.6 V | 3.600 V | vddh 3.6 V, every corner | met |
| Force resistance, pad to node | at most 400 Ohm | 292 Ohm | ss_hot | met |
| Buffer phase margin (lowest of 0.1, 0.8, 1.5 V) | at least 55 deg | 58.8 deg | ff_hot | met |
| Observe power | at most 7 mW | 4.28 mW | tt | met |
| Mid-rail | 1.9 to 2.6 V | 2.03 to 2.52 V | all corners | met |
| Whole IP with its sequencer, worst pad error | at most 12 mV | 1.63 mV | ss_hot | met |
| Bandwidth (stretch) | at least 25 MHz | 19.1 MHz | ss_hot | missed, stretch |
| Bus leakage at 125 C (stretch) | at most 1 nA | 0.003 nA | ff_hot | met, stretch |
| Idle current (own row) | at most 150 uA | 117 uA | ff_hot | met |
| Deselected input current (own row) | at most 1 uA | 0.83 uA | ff_hot | met |
| Level-shifter flip (own row) | at most 20 ns | 10.6 ns | ss_hot, 3.0 V | met |
| Current between inputs at power-up (own row) | at most 5 uA | 4.4 uA | tt, sample 4 | met |
| Device stress at power-up and vddl loss (own row) | at most 3.6 V | 3.634 V | ff_hot | missed, pending |
| Device stress while switching channels (own row) | at most 3.6 V | 3.896 V | ff_hot | missed, pending |
| Sequencer testbench failures and unknown outputs after reset | 0 | 0 | Icarus | met |

Figures still unmet, and parts not yet built, are listed with their reasons in
`signoff/pending`, which CI prints.

## Building and signing off

The project needs these tools on the machine: ngspice, Icarus Verilog, Yosys, Magic,
netgen and KLayout with the IHP SG13G2 PDK under `PDK_ROOT`, a Python with the klayout
module in `PYTHON_EXE` for the layout scripts and the PDK's DRC deck, Python 3 with numpy,
scipy and pytest, and `signoff`, the group's sign-off command. Only a run of `signoff`
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

On a fresh machine, the main job (installation, build, tests and sign-off) is

    .ci/run

and the test command, which `.ci/run` calls, is

    make test

`make test` builds the sequencer netlist, both layouts and their extractions, runs the
tests of the project's Python (pytest), and then runs `signoff run`, whole, on
`signoff/reintap.toml` (the whole IP), `signoff/rt_buffer.toml` (the drawn buffer) and
`signoff/rt_channel.toml` (the drawn channel).

The make targets are listed below.

| Target | What it does |
|---|---|
| `make synth` | synthesises the sequencer to sg13g2_stdcell and writes its SPICE netlist |
| `make sim CORNER=ss_hot TEMP=-40 BENCH=settle` | one bench at one corner (default: the function bench at tt) |
| `make stress` | the off-state and force benches, with the stress figure of every device |
| `make mc` | the DC-error bench over 30 mismatch samples at 0.1, 0.8 and 1.5 V |
| `make layout` | runs `layout/rt_buffer.py` and `layout/rt_channel.py`, writing the GDS under `build/layout` |
| `make drc` | the PDK's KLayout DRC deck on each layout, one thread, failing on any error |
| `make lvs` | LVS of each drawn block through `signoff` |
| `make extract` | capacitance extraction through `signoff extract`, then the parallel fingers merged into `build/reduced` |
| `make png` | redraws `doc/rt_buffer_layout.png` and `doc/rt_channel_layout.png` |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI (`build/crossed/summary.txt`) |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus |
| `make test` | the tests and the whole sign-off of all three configurations |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the levels rt_core and rt_top |
| `layout/` | one klayout.db script a drawn block (rt_buffer, rt_channel with its level shifter) |
| `rtl/` | the sequencer and its testbenches |
| `benches/` | ngspice decks, one a bench |
| `measure/` | settling-time and device-stress measurement (Python) |
| `scripts/` | synthesis, SPICE conversion of the sequencer, logic bench, finger merge, layout pictures, crossed corners |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code and scripts, test inputs, planted faults |
| `doc/` | design review, design notes and layout pictures |
