# rein-tap

rein-tap is the analog test bus of a 5 V buck and charger power-management chip in
IHP SG13G2. It connects one of four internal nodes (in0 to in3) to an ESD-protected
analog pad, so that a production tester can watch the node at switching speed through a
unity-gain buffer (observe mode) or drive a trim voltage into it from the pad (force mode).
Each input passes through a stacked pair of thick-oxide NMOS switches with staggered gate
bias, so that a deselected input can swing from 0 to 5.5 V while no device sees more than
3.6 V from gate to source, gate to drain or drain to source. A 1.2 V sequencer makes every
change break-before-make.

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

The table below gives the worst figure of each row of the specification over the five
corners (tt, ss_cold, ss_hot, ff_hot and ff_cold) and every level that the row names. It
comes from the `signoff run` of `signoff/reintap.toml` that `.ci/run` made on a clean
clone of this tree on 2026-12-24. That CI run took 39 minutes on 8 cores. It ended
`SIGNOFF PASS` for `signoff/reintap.toml` and for the configurations of the five drawn
leaves, and `SIGNOFF OPEN` for `signoff/rt_core.toml`, whose off-state row is on the
pending list (below).

*Extracted* means that every leaf (rt_channel with its rt_ls, the core's two rt_ls,
rt_vmid, rt_bias, rt_buffer and rt_pad) was simulated from its drawn layout, extracted
with capacitance only and its parallel fingers merged. The core's wiring between the
leaves is not drawn yet and carries estimated loads, and the sequencer's standard cells
are their transistor netlists with estimated wire loads. signoff's own table
(`build/signoff/reintap/spec/table.md`) labels the rows whose benches include the
sequencer "met on the schematic", because those cells have no extracted layout. *RTL*
means Icarus Verilog, *model* the Verilog-A model with the parameters that the model
bench fitted at each corner from the extracted blocks, and *flow* the stock OpenROAD
flow's routed sequencer timed by OpenSTA.

| Row (bench) | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Main function at tt, worst pad error (function) | at most 12 mV | 1.52 mV | tt | extracted | met |
| Main function, every corner (function) | at most 12 mV | 1.70 mV | ss_hot | extracted | met |
| Observe bandwidth, lowest of 0.1, 0.8, 1.5 V (ac) | at least 15 MHz | 18.8 MHz | ss_hot | extracted | met |
| Settling after a select change, dead time included (settle) | at most 400 ns | 291 ns | ss_cold | extracted | met |
| DC error before trim, mean and 3 sigma of 30 samples (dcerr) | within 12 mV | -7.12 mV | ff_hot, 1.5 V | extracted | met |
| Off-state disturbance at the pad (offstate) | at most 5 mV | 2.68 mV | ff_cold, 3.6 V | extracted | met |
| Off-state device stress (offstate) | at most 3.6 V | 3.478 V | ff_hot, 3.0 V | extracted | met |
| Force resistance, pad to node (force) | at most 400 Ohm | 265 Ohm | ss_hot | extracted | met |
| Buffer phase margin, lowest of 0.1, 0.8, 1.5 V (loop) | at least 55 deg | 62.4 deg | ff_cold | extracted | met |
| Observe power (power) | at most 7 mW | 4.48 mW | tt | extracted | met |
| Mid-rail (vmid) | 1.9 to 2.6 V | 2.009 to 2.508 V | ff_hot, 3.0 V and ss_cold, 3.6 V | extracted | met |
| Sequencer testbench failures (logic) | 0 | 0 | one run | RTL | met |
| Unknown outputs after reset (logic) | 0 | 0 | one run | RTL | met |
| Model against core, largest bandwidth error at 0.1, 0.8, 1.5 V (model) | at most 10 % | 3.91 % | ff_hot | model against extracted | met |
| Sequencer setup slack, slow and fast corners, 5 % derate (flow) | at least 0 ns | 38.03 ns | slow | flow | met |
| Sequencer hold slack, slow and fast corners, 5 % derate (flow) | at least 0 ns | 0.17 ns | fast | flow | met |
| Sequencer violations after detailed routing (flow) | 0 | 0 | one run | flow | met |
| Bandwidth (stretch, ac) | at least 25 MHz | 18.8 MHz | ss_hot (23.6 MHz at ff_hot) | extracted | missed at ss_hot and ff_hot, stretch |
| Bus leakage at 125 C (stretch, leak) | at most 1 nA | 0.208 nA | ff_hot | extracted | met, stretch |

The project's own rows (device stress through every mode, level shifters, power-up,
idle and deselected-input current) and the figures at each corner are in the datasheet,
section "Signoff rows". Among them, a deselected input draws at most 0.58 uA (ff_cold)
and the largest thick-oxide device voltage through every mode change is 3.515 V (ff_hot,
3.0 V), both in the same CI run.

The same run applies each of the four planted faults of `signoff/reintap.toml` to a
copy of the tree, and each fails its row: a G1 pull-down returned to vss (offstate_stress,
4.17 to 4.60 V), the Miller capacitor at a tenth of its area in schematic and layout
(phase_margin, 33.1 to 38.3 deg, and the model's phase margin, 33.2 to 38.4 deg, over the
five corners), and a dead time of zero cycles (logic_bench). A quarter of the input pair
drawn with its gate on the wrong input, planted in rt_buffer's layout, fails LVS in
`signoff/rt_buffer.toml`.

Each drawn leaf is also signed off alone, in a configuration whose one row simulates that
leaf extracted and the rest as schematics. The table gives those rows, and the row of
the core's own configuration, from the same CI run.

| Configuration | Row (bench) | Limit | Worst figure | Where | Status |
|---|---|---|---|---|---|
| `signoff/rt_buffer.toml` | phase margin (loop) | at least 55 deg | 62.8 deg | ff_cold | met |
| `signoff/rt_channel.toml` | off-state device stress (offstate) | at most 3.6 V | 3.436 V | ff_hot, 3.0 V | met |
| `signoff/rt_vmid.toml` | mid-rail (vmid) | 1.9 to 2.6 V | 2.011 to 2.512 V | ff_hot, 3.0 V and ss_cold, 3.6 V | met |
| `signoff/rt_bias.toml` | observe bandwidth (ac) | at least 15 MHz | 18.6 MHz | ss_hot | met |
| `signoff/rt_pad.toml` | force resistance (force) | at most 400 Ohm | 265 Ohm | ss_hot | met |
| `signoff/rt_core.toml` | off-state disturbance of the drawn core (offstate) | at most 5 mV | 0.319 mV on the schematic | ff_hot, 3.6 V | open, pending |

All five drawn leaves have zero DRC errors with the kit's KLayout deck, none under the
wide-metal space check (`make widespace`), and match their schematics in LVS in the same
runs. Their sizes are given in the datasheet, section
"Layout". The crossed corners (sf, fs and passives against transistors) were run once
outside CI, on the tree before rt_vmid's MIM plates were spaced for the wide-metal rule,
and are tabled in the design review, section "Crossed corners".

`signoff/pending`, which CI prints, holds three rows. The first is the drawn core's
off-state disturbance (`rt_core:spec:offstate_disturb`): the core's layout is not drawn
yet, so that row is judged on the core's schematic with estimated wire loads and stays
open. The second is the rt_top macro (the drawn core and the routed sequencer in one
cell), which is not built yet, so the row of its locked limits is not run. The third
(`kit_wide_metal_space`) is a fault of the PDK's KLayout deck, which signoff's DRC runs:
its rules for the space beside metal wider than 10 um (M1.f to M5.f) passed rt_vmid's
earlier MIM plates 0.3 um apart, so `make widespace` stands in for them on every drawn
block.

## Building and signing off

The project needs these tools on the machine: ngspice, Icarus Verilog, Yosys, Magic,
netgen and KLayout with the IHP SG13G2 PDK under `PDK_ROOT`, OpenVAF for the Verilog-A
model, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, a Python with the klayout
module in `PYTHON_EXE` for the layout scripts and the PDK's DRC deck, Python 3 with numpy,
scipy, matplotlib and pytest, and `signoff`, the group's sign-off command. Only a run of `signoff`
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

On a fresh machine, the main job (installation, build, tests and sign-off) is

    .ci/run

and the test command, which `.ci/run` calls, is

    make test

`make test` builds the sequencer netlist, every layout and its extraction, runs the
tests of the project's Python (pytest) and the wide-metal space check of every layout
(`make widespace`), and then runs `signoff run`, whole, on
`signoff/reintap.toml` (the whole IP) and on the configuration of each drawn block:
`signoff/rt_buffer.toml`, `signoff/rt_channel.toml`, `signoff/rt_vmid.toml`,
`signoff/rt_bias.toml`, `signoff/rt_pad.toml` and `signoff/rt_core.toml` (the core,
whose layout is not drawn yet).

The make targets are listed below.

| Target | What it does |
|---|---|
| `make synth` | synthesises the sequencer to sg13g2_stdcell with Yosys and converts the JSON netlist to SPICE |
| `make flow` | places and routes that netlist in the PDK's stock OpenROAD flow and prints its slack at the slow and fast corners and its route violations |
| `make sim CORNER=ss_hot TEMP=-40 BENCH=settle` | one bench at one corner (default: the function bench at tt) |
| `make stress` | the off-state and force benches, with the stress figure of every device |
| `make mc` | the DC-error bench over 30 mismatch samples at 0.1, 0.8 and 1.5 V |
| `make layout` | runs the script of each drawn block in `layout/` (rt_buffer, rt_channel with its rt_ls, rt_ls alone, rt_vmid, rt_bias, rt_pad), writing the GDS under `build/layout` |
| `make drc` | the PDK's KLayout DRC deck on each layout, one thread, failing on any error, and `make widespace` |
| `make widespace` | the space beside metal wider than 10 um (M1.f to M5.f) on each layout, which the PDK's deck misses between two wide lines and across a notch; `make test` runs it |
| `make lvs` | LVS of each drawn block through `signoff` (rt_ls's in its extraction) |
| `make extract` | capacitance extraction through `signoff extract`, then the parallel fingers merged into `build/reduced` |
| `make png` | redraws `doc/<block>_layout.png` of each drawn block |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI (`build/crossed/summary.txt`) |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus |
| `make model` | fits the Verilog-A model at tt, runs it on a 220 us buck-ripple capture and 10 us of the same capture on the extracted core, and writes `doc/model_ripple.png`, about 3 CPU-minutes |
| `make datasheet` | the datasheet's typical curves (`doc/datasheet_*.png` and `doc/datasheet_curves.txt`) from its own runs, about 20 CPU-minutes |
| `make test` | the tests and the whole sign-off of all seven configurations |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the levels rt_core and rt_top |
| `model/` | the Verilog-A model of the test bus (OpenVAF) |
| `flow/` | the sequencer's configuration, constraints and timing script for the stock OpenROAD flow |
| `layout/` | one klayout.db script a drawn block, and `drawing.py`, the drawing helpers that they share |
| `rtl/` | the sequencer and its testbenches |
| `benches/` | ngspice decks, one a bench; `benches/model/` holds the model bench's decks and `benches/datasheet/` the datasheet's |
| `measure/` | settling-time, device-stress, model-fit and ripple measurement (Python) |
| `scripts/` | synthesis, SPICE conversion of the sequencer, flow, logic bench, model bench and ripple capture, finger merge, layout pictures, the wide-metal space check, crossed corners, datasheet curves and row tables |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code and scripts, test inputs, planted faults |
| `doc/` | datasheet with its curves, design review with its notes on each design failure, layout pictures |
