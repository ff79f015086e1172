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

The tables below give the worst figure of each row over the four corners (tt, ss_cold,
ss_hot and ff_hot) and every level the row names. They come from the `signoff run` of
each configuration that `.ci/run` made on a clean clone of this tree on 2026-12-20, which
took 23 minutes on 8 cores (165 CPU-minutes) and ended `SIGNOFF PASS` for
`signoff/reintap.toml`, `signoff/rt_buffer.toml` and `signoff/rt_channel.toml`.
`signoff/pending` is empty.

In the source column, *extracted* means that the bench simulated rt_buffer and
rt_channel (with its level shifter) from their drawn layouts, extracted with capacitance
only and their parallel fingers merged, while rt_bias, rt_vmid, rt_pad, the core's own
level shifters and the sequencer's standard cells are schematics with junction areas and
estimated wire loads. Every simulated bench of `signoff/reintap.toml` includes at least
one drawn block, so none of its rows is a schematic figure alone. signoff's own table
(`build/signoff/reintap/spec/values.csv`) labels these figures "schematic"; the decks
in each run folder hold the extracted subcircuits. *RTL* means Icarus Verilog. *Model*
means the Verilog-A model with the parameters that the model bench fitted at that corner
from the extracted blocks, and *flow* the stock OpenROAD flow's routed sequencer timed by
OpenSTA. Limits are the specification's; rows marked *own row* are the project's.

### Whole IP (`signoff/reintap.toml`, bench in parentheses)

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Main function at tt, worst pad error (function) | at most 12 mV | 1.52 mV | tt | extracted | met |
| Main function, every corner (function) | at most 12 mV | 1.70 mV | ss_hot | extracted | met |
| Observe bandwidth, lowest of 0.1, 0.8, 1.5 V (ac) | at least 15 MHz | 18.8 MHz | ss_hot | extracted | met |
| Settling after a select change, dead time included (settle) | at most 400 ns | 291 ns | ss_cold | extracted | met |
| DC error before trim, mean and 3 sigma of 30 samples (dcerr) | within 12 mV | -5.33 mV | ff_hot, 1.5 V | extracted | met |
| Off-state disturbance at the pad (offstate) | at most 5 mV | 2.42 mV | tt, 3.6 V | extracted | met |
| Off-state device stress (offstate) | at most 3.6 V | 3.469 V | ff_hot, 3.0 V | extracted | met |
| Force resistance, pad to node (force) | at most 400 Ohm | 265 Ohm | ss_hot | extracted | met |
| Buffer phase margin, lowest of 0.1, 0.8, 1.5 V (loop) | at least 55 deg | 63.8 deg | ff_hot | extracted | met |
| Observe power (power) | at most 7 mW | 4.52 mW | tt | extracted | met |
| Mid-rail (vmid) | 1.9 to 2.6 V | 2.017 to 2.510 V | all corners, 3.0 and 3.6 V | extracted | met |
| Sequencer testbench failures (logic) | 0 | 0 | one run | RTL | met |
| Unknown outputs after reset (logic) | 0 | 0 | one run | RTL | met |
| Model against core, largest bandwidth error at 0.1, 0.8, 1.5 V (model) | at most 10 % | 3.05 % | ff_hot | model against extracted | met |
| Sequencer setup slack, slow and fast corners, 5 % derate (flow) | at least 0 ns | 37.75 ns | slow | flow | met |
| Sequencer hold slack, slow and fast corners, 5 % derate (flow) | at least 0 ns | 0.16 ns | fast | flow | met |
| Sequencer violations after detailed routing (flow) | 0 | 0 | one run | flow | met |
| Bandwidth (stretch, ac) | at least 25 MHz | 18.8 MHz | ss_hot (23.5 MHz at ff_hot) | extracted | missed at ss_hot and ff_hot, stretch |
| Bus leakage at 125 C (stretch, leak) | at most 1 nA | 0.208 nA | ff_hot | extracted | met, stretch |
| Bandwidth at 0.1 V (own row, ac) | at least 15 MHz | 18.8 MHz | ss_hot | extracted | met |
| Phase margin at 0.1 V (own row, loop) | at least 55 deg | 71.8 deg | ss_cold | extracted | met |
| Idle current (own row, power) | at most 150 uA | 116 uA | ff_hot | extracted | met |
| Deselected input current (own row, deselect) | at most 1 uA | 0.83 uA | ff_hot | extracted | met |
| Level-shifter flip (own row, lshift) | at most 20 ns | 8.6 ns | ss_cold, 3.0 V | extracted channel, schematic rt_ls | met |
| Level-shifter device stress (own row, lshift) | at most 3.6 V | 3.501 V | tt, 3.6 V | extracted channel, schematic rt_ls | met |
| Level-shifter thin-oxide stress (own row, lshift) | at most 1.65 V | 1.328 V | ff_hot, 3.0 V | extracted channel, schematic rt_ls | met |
| Current between inputs at power-up (own row, powerup) | at most 5 uA | 1.07 uA | tt, sample 5 | extracted | met |
| Device stress from vddh at 3.0 V and at vddl loss (own row, powerup) | at most 3.6 V | 3.440 V | ff_hot | extracted | met |
| Device stress while switching channels (own row, settle) | at most 3.6 V | 3.422 V | ff_hot | extracted | met |
| Thin-oxide stress while switching (own row, settle) | at most 1.65 V | 1.581 V | ff_hot | extracted | met |
| Device stress through every mode change and vddl loss (own row, modes) | at most 3.6 V | 3.494 V | ss_cold, 3.6 V | extracted | met |
| Thin-oxide stress through every mode change (own row, modes) | at most 1.65 V | 1.583 V | ff_hot, 3.0 V | extracted | met |
| Thin-oxide stress in the off state (own row, offstate) | at most 1.65 V | 1.320 V | ff_hot, 3.0 V | extracted | met |
| Model's phase margin from its fitted loop (own row, model) | at least 55 deg | 64.4 deg | ff_hot | model | met |

The mode bench also prints the time the pad takes to come back within 2 mV of its value
before vddl was lost (modes.return_ns, no limit): 672 ns at worst (ss_hot, 3.0 V).

The same run applies each of the four planted faults to a copy of the tree, and each
fails its row: a G1 pull-down returned to vss (offstate_stress), the Miller capacitor at
a tenth of its area in schematic and layout (phase_margin, and the model's phase margin,
33.7 to 38.7 deg over the four corners), and a dead time of zero cycles (logic_bench).

### Drawn blocks alone

| Configuration | Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|---|
| `signoff/rt_buffer.toml` | phase margin (loop) | at least 55 deg | 63.8 deg | ff_hot | extracted rt_buffer | met |
| `signoff/rt_channel.toml` | off-state device stress (offstate_channel) | at most 3.6 V | 3.427 V | ff_hot, 3.0 V | extracted rt_channel | met |

Both drawn blocks have zero DRC errors with the kit's KLayout deck and match their
schematics in LVS in the same runs; rt_buffer covers 27,752 um² and rt_channel 5,406 um².
The crossed corners (sf, fs and passives against transistors) were run once outside CI
and are tabled in the design review, section "Crossed corners".

Figures still unmet, and parts not yet built, are listed with their reasons in
`signoff/pending`, which CI prints.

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
tests of the project's Python (pytest), and then runs `signoff run`, whole, on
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
| `make drc` | the PDK's KLayout DRC deck on each layout, one thread, failing on any error |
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
| `scripts/` | synthesis, SPICE conversion of the sequencer, flow, logic bench, model bench and ripple capture, finger merge, layout pictures, crossed corners, datasheet curves and row tables |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code and scripts, test inputs, planted faults |
| `doc/` | datasheet with its curves, design review with its notes on each design failure, layout pictures |
