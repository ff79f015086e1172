=====================================
rein-tap analog test bus, datasheet
=====================================

1. Description
==============

rein-tap connects one of four internal nodes of a 5 V buck and charger power-management
chip in IHP SG13G2 to an ESD-protected analog pad. In observe mode a production tester
watches the selected node at switching speed through a unity-gain buffer. In force mode
the buffer is disabled and the tester drives a trim voltage from the pad into the node.

Each input passes through two stacked sg13_hv NMOS switches whose gates are biased at
different levels while the channel is off, so a deselected input may swing from 0 to
5.5 V while no device sees more than 3.6 V from gate to source, gate to drain or drain to
source. A sequencer in 1.2 V logic makes every change of channel or mode
break-before-make. The main figure is an observe bandwidth of at least 15 MHz into the
tester's 30 pF and 100 kOhm.

Features:

- four inputs, 0 to 5.5 V while deselected, 0.1 to 1.5 V while observed or forced
- observe bandwidth 18.8 MHz or more (ss_hot), settling to 2 mV within 291 ns after a
  channel change (ss_cold)
- DC error before trim from -7.12 to +5.53 mV (mean and 3 sigma over mismatch, ff_hot
  and ff_cold)
- off-state disturbance at most 2.68 mV from a 0 to 5.5 V, 2 MHz square on a deselected
  input (ff_cold, VDDH 3.6 V)
- force path of at most 265 Ohm from pad to node (ss_hot)
- 4.48 mW in observe mode (tt), 117 uA or less in idle (ff_hot)
- VDDH 3.0 to 3.6 V, VDDL 1.08 to 1.32 V, -40 to 125 C

Every figure in this datasheet names the run that made it and whether it comes from the
extracted layout, the schematic or the Verilog-A model. *Extracted* means that every leaf
(rt_channel with its rt_ls, the core's two rt_ls, rt_vmid, rt_bias, rt_buffer and rt_pad)
was simulated from its drawn layout, extracted with capacitance only and its parallel
fingers merged, while the core's wiring between the leaves (not yet drawn) carries
estimated loads and the sequencer's standard cells are their transistor netlists with
estimated wire loads. signoff's own table labels the rows whose benches include the
sequencer "met on the schematic", because those cells have no extracted layout. Unless
stated otherwise the figures come from the ``signoff run`` of ``signoff/reintap.toml``
that ``.ci/run`` made on a clean clone of this tree on 2026-12-24 (the *CI run*), at the
five corners of section 5. The bounds in section 1 are the worst of the CI run, with the
corner that gives each. The crossed corners of the design review, section "Crossed
corners", run on the tree before rt_vmid's MIM plates were spaced for the wide-metal
rule, stay within them for every row that they run.

2. Block diagram
================

The signal path is shown below. The series resistor lies outside the buffer's loop, so
the buffer stays stable into the tester's capacitance.

::

               rt_channel (x4)                            rt_buffer               rt_pad
   in0 --+--M1--mid--M2--+                               +--------+       100 Ohm rppd
         |   G1   |   G2  |                               |        |
         |  keeper, assist +------------- bus ----------->| +      |--outi--/\/\--+-- pad
   in1 ---  ...            |                          +-->| -      |   |           |
   in2 ---  ...            |                          |   +--------+   |        ggNMOS
   in3 ---  ...            |                          +----------------+
                           +<------------- force switch <--------------+ (outi)
   rt_vmid: vmid (G1 off level, keeper and assist rail), vmref (gate reference)
   rt_bias: buffer and vmid bias          rt_ls: latch level shifters, vddl to vddh
   rt_seq:  ch_on[3:0], buf_en, force_on from clk, rst_n, sel[1:0], obs_en, force_en

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Block
     - Function
     - View
   * - rt_channel
     - stacked switch M1 and M2, keeper (a mirror of rt_bias's keeper reference) and
       assist on the middle node, G1 and G2 drivers through cascodes at vmref, one rt_ls
     - drawn (5,485 um², rt_ls included) and extracted
   * - rt_buffer
     - PMOS-input two-stage Miller amplifier wired as a follower, 2.5 pF Miller capacitor
       with nulling resistor, high-impedance output while disabled
     - drawn (27,752 um²) and extracted
   * - rt_pad
     - 100 Ohm series rppd, NMOS force switch, gate-grounded NMOS clamps at pad and outi
     - drawn (1,127 um²) and extracted
   * - rt_vmid
     - rppd ladder in interleaved units with replica diode, PMOS follower, 29 pF MIM
       decoupling
     - drawn (25,866 um²) and extracted
   * - rt_bias
     - rppd-referenced bias currents, and the keepers' reference (2 uA from vmid)
     - drawn (1,275 um²) and extracted
   * - rt_ls
     - latch level shifter held off while vddl is absent
     - drawn once (3,078 um²), placed in each channel; extracted for the core's two
   * - rt_seq
     - break-before-make sequencer in sg13g2_stdcell
     - synthesised; placed and routed by the kit's OpenROAD flow

3. Pins
=======

The IP's pins are listed in the following table. Logic inputs are synchronous to clk.

.. list-table::
   :header-rows: 1
   :widths: 15 12 33 40

   * - Pin
     - Type
     - Range
     - Function
   * - in0 to in3
     - analog
     - 0 to 5.5 V deselected, 0.1 to 1.5 V observed or forced
     - observed and forced nodes
   * - pad
     - analog
     - 0.1 to 1.5 V
     - tester pin, 30 pF and 100 kOhm load needed while observing
   * - vddh
     - supply
     - 3.0 to 3.6 V
     - switch drive, buffer, mid-rail
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - sequencer, level-shifter inputs
   * - vss
     - ground
     -
     - substrate and return
   * - clk
     - logic
     - 20 MHz
     - sequencer clock
   * - rst_n
     - logic
     -
     - asynchronous reset, every channel and the buffer off; reaches the sequencer
       through an RC of about 2 ns
   * - sel[1:0]
     - logic
     -
     - channel number
   * - obs_en
     - logic
     -
     - connect the selected channel
   * - force_en
     - logic
     -
     - force mode, valid with obs_en

The sequencer's states are given below. Any change of state first clears every ch_on and
force_on and waits two clock cycles (100 ns) before the new state is set.

.. list-table::
   :header-rows: 1

   * - State
     - obs_en
     - force_en
     - ch_on
     - buf_en
     - force_on
   * - idle
     - 0
     - x
     - 0
     - 0
     - 0
   * - observe
     - 1
     - 0
     - one-hot of sel
     - 1
     - 0
   * - force
     - 1
     - 1
     - one-hot of sel
     - 0
     - 1

4. Absolute maximum ratings
===========================

The ratings below follow from the 3.6 V that every sg13_hv device may see from gate to
source, gate to drain or drain to source, and 1.65 V for the thin-oxide devices of the
sequencer. M1's drain and the assist's gate in a deselected channel sit at that input's
level, up to 5.5 V, above the substrate. Ratings beyond the operating range were not
simulated, so no margin above them is claimed. ESD was not simulated; the clamps are
modelled as load and leakage only.

The process specification rates the thick oxide at 3.3 V from gate to source at 27 C.
The design holds 3.6 V, so some devices exceed that rating for as long as a condition
lasts: a selected M2, and the force switch in force mode, with the gate at VDDH and the
source at the selected level (3.50 V at VDDH 3.6 V and 0.1 V); M1 and the assist of a
channel whose deselected input sits at 5.5 V (up to 3.48 V, offstate_stress at ff_hot
and 3.0 V, CI run); and the level shifters' devices while they switch (3.50 V,
level_shift_stress). Every device that can see more than 3.3 V is at least 0.6 um
(NMOS) or 0.5 um (PMOS) long.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Quantity
     - Rating
     - Condition
   * - VDDH
     - 3.6 V
     - devices across the rail see VDDH
   * - VDDL
     - 1.32 V
     - highest level simulated
   * - Deselected input
     - 0 to 5.5 V
     - with VDDH 3.0 to 3.6 V
   * - Observed or forced input, pad
     - 0.1 to 1.5 V
     - M1 of the selected channel is overstressed above about 1.9 V
   * - Junction temperature
     - -40 to 125 C
     -
   * - VDDH rise with a deselected input at 5.5 V
     - 3 V/us
     - a rise in 10 ns puts up to 3.87 V on M1 when VDDH reaches 3.0 V (design
       review, section 3)

While VDDH is below its range, a deselected input at 5.5 V is not protected, because
the mid-rail that holds M1's gate follows VDDH. The curve and table below give the largest
thick-oxide device voltage within 2 us of each VDDH level, for 5.5 V on deselected in0
while VDDH rises at 3 V/ms with VDDL absent. They come from ``make datasheet`` (bench
sheet_below_range) on the tree before the fifth corner and the drawn leaves, with
rt_buffer and rt_channel extracted and the other blocks schematic, at that tree's four
corners (section 7). The device is M1 of that channel, from drain to source at the
lowest levels and from gate to drain above them.

.. list-table::
   :header-rows: 1

   * - VDDH
     - 0 V
     - 0.6 V
     - 1.2 V
     - 1.8 V
     - 2.4 V
     - 2.7 V
     - 3.0 V
   * - Largest device voltage, worst corner
     - 5.49 V
     - 5.18 V
     - 4.55 V
     - 4.17 V
     - 3.80 V
     - 3.62 V
     - 3.44 V

.. image:: datasheet_below_range.png

VDDH must therefore reach 2.8 V before a deselected input rises above 3.6 V, or the
system must accept the excess across M1 for the length of the ramp. From VDDH at 3.0 V on,
the powerup_stress row holds 3.6 V at every corner (section 6.1). The channels stay open
while VDDL is absent, so almost no current flows between inputs during the ramp (0.75 uA
at most in the CI run, powerup_current at tt).

5. Operating conditions
=======================

The five corners at which every figure of section 6 is given are listed below. Passives
(resistors, capacitors) take their worst-case model at the slow corners and their
best-case model at the fast one.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDDH
     - VDDL
     - Temperature
     - Passives
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 3.0 V
     - 1.08 V
     - -40 C
     - wcs
   * - ss_hot
     - slow
     - 3.0 V
     - 1.08 V
     - 125 C
     - wcs
   * - ff_hot
     - fast
     - 3.6 V
     - 1.32 V
     - 125 C
     - bcs
   * - ff_cold
     - fast
     - 3.6 V
     - 1.32 V
     - -40 C
     - bcs

The tester loads the pad with 30 pF and 100 kOhm, and each input is driven from 1 kOhm.
Rows marked "3.0 and 3.6 V" were run at both ends of VDDH at each corner and give the
worse of the two.

6. Electrical characteristics
=============================

6.1 Signoff rows
----------------

The first table gives each row of the specification and the project's own rows at each
corner, from the CI run, extracted. Where a row sweeps the input level (0.1, 0.8 and
1.5 V) or VDDH (3.0 and 3.6 V), the worst point is given; for rows bounded on both sides
the range is given. A blank cell is a corner at which the row does not run. The tables
of this section are written by ``scripts/sheet_rows.py`` (``make rows``) from the CI
run's values and logs.

.. include:: datasheet_rows.rst

Each drawn leaf is also signed off alone, in a configuration whose one row simulates
that leaf extracted and the rest as schematics. Those rows are given below (CI run,
``signoff/<leaf>.toml``).

.. include:: datasheet_blocks.rst

The benches print more figures that no row holds. The worst of each at each corner is
given below, from the same runs (the pad slew rates between 20 and 80 % of the 1.2 V
change, the largest excursion of the newly selected input from its source level, the
pad's overshoot outside the two input levels, how far mid strays from vmid while the
square is high, and the pad's return after VDDL is lost).

.. include:: datasheet_printed.rst

The full-power bandwidth over the 0.1 to 1.5 V range (a 0.7 V amplitude) follows from the
lowest slew rate of the table as SR / (2 pi 0.7 V): 4.7 MHz, from the rising 20.7 V/us at
ss_cold (CI run, extracted).

The sequencer's self-checking testbench and its reset test in Icarus Verilog ran with no
failed check and no unknown output (logic bench, RTL). The mode bench's return time is
measured from the moment VDDL starts to return.

6.2 Model
---------

The Verilog-A model (``model/rt_tap.va``, compiled by OpenVAF) holds each channel's
on-resistance against level, a deselected channel's coupling capacitance and leakage to
the bus, the bus and channel capacitances, the buffer's offset, its loop gain as a
dominant pole, a complex pole pair and a zero, its slew limits, the series resistor and
pad capacitance, and the force switch. The model bench fits every parameter at each
corner from block simulations of the extracted channel, buffer and pad,
and then compares the model's -3 dB bandwidth from input to pad with the extracted core's
at 0.1, 0.8 and 1.5 V. The table gives the model bench's figures in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Core bandwidth, 0.1 / 0.8 / 1.5 V (MHz, extracted)
     -
     - 26.00 / 31.47 / 32.05
     - 25.36 / 28.09 / 28.55
     - 18.83 / 26.46 / 26.73
     - 23.61 / 34.84 / 35.57
     - 31.73 / 36.01 / 36.71
   * - Model bandwidth, 0.1 / 0.8 / 1.5 V (MHz, model)
     -
     - 26.85 / 32.41 / 32.95
     - 26.04 / 28.61 / 29.00
     - 19.24 / 27.24 / 27.43
     - 24.32 / 36.20 / 36.91
     - 32.90 / 37.08 / 37.41
   * - Largest bandwidth error (model_agreement)
     - at most 10 %
     - 3.29 %
     - 2.67 %
     - 2.96 %
     - 3.91 %
     - 3.71 %
   * - Phase margin from the fitted loop (own row)
     - at least 55 deg
     - 66.26 deg
     - 66.50 deg
     - 68.85 deg
     - 63.86 deg
     - 62.79 deg

The model leaves out noise, supply dependence, the loss of VDDL, the sequencer and its
dead time, mismatch, device stress, the output stage's swing limits and the clamps'
breakdown. Its force path was not compared with the force bench. The on-resistance
parabola through the three fitted levels reads up to 16 % high between them (33.4 against
28.7 Ohm at 1.0 V, ss_cold), which is small against the 1 kOhm source.

6.3 Sequencer
-------------

The sequencer's netlist from ``make synth`` (38 cells, 829 um², mapped to no cell with
three or four devices in series), which the benches
simulate as the kit's transistor netlists, is placed and routed by the kit's stock
OpenROAD flow (``make flow``, the flow bench of the CI run). The flow times it at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) stdcell corners with a 5% derate, early and late,
at a 20 MHz clock with input and output delays of 10 ns for setup and 0 ns for hold and
30 fF on each output. Both corners use the flow's one parasitic extraction. The table
gives the figures of that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast
   * - Worst setup slack
     - at least 0 ns
     - 38.03 ns
     - 39.22 ns
   * - Worst hold slack
     - at least 0 ns
     - 0.42 ns
     - 0.17 ns
   * - Violations after detailed routing
     - 0
     - 0
     -

The routed block holds 59 cells (1,058 um²) in a 140 x 140 um die: the 38 of
the netlist, 18 buffers that the flow added in its timing repair (input, output and
hold buffers), and 3 clock buffers. The benches simulate the netlist before the flow, without
those buffers.

7. Typical curves
=================

The curves of sections 7.1 to 7.5 were drawn by ``make datasheet``
(``scripts/datasheet.py``) from its own ``signoff sim`` runs on the tree before the
fifth corner and the drawn leaves (commit 2827b95), with rt_buffer and rt_channel
extracted and the other blocks schematic, at the four corners of that tree. They have
not been redrawn on this tree: its run of the below-range deck stopped at ff_cold with a
singular matrix at the first time point (on an internal node of one of the extracted
rt_bias's resistor units) and a timestep too small on ch0, which a node shunt did not
mend (design review, section 4). The figures they carry are listed with their runs in
``doc/datasheet_curves.txt``. Section 6.1 gives this tree's figures; where a curve
repeats one, the CI run's figure governs. The buck-ripple capture of section 7.6 was
redrawn by ``make model`` on this tree.

7.1 Observe response
--------------------

Gain from the 1 kOhm-driven input to the pad at the four corners, with the input at 0.1 V
and at 1.5 V. The lowest -3 dB frequency is 18.8 MHz at ss_hot and 0.1 V, where the
output stage has least headroom.

.. image:: datasheet_response.png

7.2 Settling
------------

The pad through a select change from 0.2 V to 1.4 V and back, at tt, with the request
times dotted. It settles to 2 mV in 254 ns and 206 ns after the request, the sequencer's
100 ns dead time included. Note the overshoot of the rising change (section 9).

.. image:: datasheet_settling.png

7.3 Off-state disturbance
-------------------------

The pad's deviation from its quiet level while deselected in0 carries a 0 to 5.5 V,
2 MHz square with 5 ns edges, at tt with VDDH at 3.3 V (2.20 mV peak) and 3.6 V
(2.42 mV), from the datasheet's runs of the earlier tree. On this tree the CI run gives
at most 2.68 mV, at ff_cold with VDDH at 3.6 V (section 6.1).

.. image:: datasheet_disturbance.png

7.4 DC error over mismatch
--------------------------

Pad minus input at 0.1, 0.8 and 1.5 V for the 30 fixed-seed mismatch samples of the
dcerr row at tt. The error grows more negative with the level (mean -0.47 mV at 0.1 V,
-1.81 mV at 1.5 V) while sigma stays near 1.1 mV.

.. image:: datasheet_dcerror.png

7.5 Force resistance
--------------------

Resistance from pad to node in force mode, from steps of plus and minus 100 uA at nine
levels, at the four corners. It rises with the level as the channel's gate drive falls,
to 265 Ohm at ss_hot and 1.5 V.

.. image:: datasheet_force.png

7.6 Buck-ripple capture
-----------------------

In0 carries 1.0 V with a 2 MHz, 20 mV peak-to-peak triangle, while deselected in1
carries a buck switching node, a 0 to 5.5 V, 2 MHz trapezoid with 5 ns edges, both
through 1 kOhm. The Verilog-A model, fitted at tt and 1.0 V, runs 220 us of this and the
last 200 us are analysed. The extracted core runs the first 10.5 us for comparison. The
plot gives the captured waveform, its error against the input and the pad's spectrum, and
lists the numbers.

.. image:: model_ripple.png

The figures of the capture are given in the following table (``make model`` on this
tree, tt, 2026-12-24).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, 200 us
     - Extracted core, 10 us
   * - Input ripple, peak to peak
     - 20.00 mV
     - 20.00 mV
   * - Pad ripple, peak to peak
     - 19.40 mV
     - 19.38 mV
   * - Pad minus input, mean
     - -1.13 mV
     -
   * - Pad minus input, rms
     - 1.35 mV
     - 1.35 mV
   * - Pad minus input, peak
     - 2.28 mV
     - 2.49 mV
   * - 2 MHz line at the pad (input 8.11 mV)
     - 8.04 mV
     -
   * - Largest spur at the pad
     - -18.1 dBc at 6 MHz
     -
   * - Model minus core, rms and peak
     - 0.10 mV and 0.73 mV
     -

The mean error is mostly the series resistor's drop into the tester's 100 kOhm (1 mV
at 1.0 V). The largest spur, at 6 MHz, is the triangle's own third harmonic (-19.1 dBc at the
input). The model and the core differ most
at the buck's edges, where the coupled charge of the deselected channel reaches the pad.

8. Layout
=========

Every leaf is drawn by one klayout.db script with the kit's PCells and the drawing
helpers that the scripts share (``layout/drawing.py``). Each passes the kit's KLayout
DRC deck with no error and matches its schematic in LVS (CI run, the block's own
configuration; rt_ls in its extraction through ``signoff/reintap.toml``). The kit's deck
checks the space beside metal wider than 10 um (rules M1.f to M5.f) as a separation of
each metal from its own wide parts, which passed rt_vmid's earlier MIM plates 0.3 um
apart, both between two wide plates and across notches in one. ``make widespace``, which
``make test`` runs after the layouts are drawn, checks those rules as a space check,
notches included, and found no violation in any block in the CI run. In rt_vmid the gaps
between MIMs are 2 um, which leaves 0.8 um between the vddh and vss bottom plates, and
the gaps between plates of one net are filled with Metal5. The core that places them is
not drawn yet, so its wiring is still estimated. The blocks' sizes are listed below
(``make layout``, bounding boxes of the GDS).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Matching
   * - rt_buffer
     - 200.8 x 138.2 um
     - 27,752 um²
     - input pair ABBA over BAAB with dummies, mirror and cascodes in step
   * - rt_channel with its rt_ls
     - 86.6 x 63.3 um
     - 5,485 um²
     - M1 and M2 in one row with mid between them
   * - rt_ls
     - 48.6 x 63.3 um
     - 3,078 um²
     - latch halves drawn once and mirrored, alike on both sides
   * - rt_vmid
     - 143.2 x 180.6 um
     - 25,866 um²
     - ladder in 60 interleaved 7.5 um units with a dummy at each end, follower and
       replica side by side; the MIM array is 82 % of the area
   * - rt_bias
     - 30.6 x 41.6 um
     - 1,275 um²
     - reference and sinks side by side at one orientation, XM2 split around XM1,
       resistor in 20 series units between dummies
   * - rt_pad
     - 72.7 x 15.5 um
     - 1,127 um²
     - clamps at the pad edge, series resistor between them, force switch at the bus end

.. image:: rt_buffer_layout.png

.. image:: rt_channel_layout.png

.. image:: rt_ls_layout.png

.. image:: rt_vmid_layout.png

.. image:: rt_bias_layout.png

.. image:: rt_pad_layout.png

The sequencer is placed and routed by the kit's stock OpenROAD flow as a separate macro
(section 6.3).

9. Limitations
==============

The design's limits are listed below. Each was seen in the runs named, and none is
covered by a row of the specification.

- **Stretch bandwidth.** The 25 MHz stretch bandwidth is missed at ss_hot and ff_hot
  (section 6.1) and at the six crossed corners at 125 C (19.99 to 22.68 MHz).
- **Pad load.** The buffer is stable with the tester's 30 pF and 100 kOhm on the pad.
  With the pad open it is close to oscillation, so observe mode must be entered only
  while the tester is connected.
- **Wake-up time.** From a buffer enable to a settled pad takes up to about 0.5 us at
  ss_cold, because the buffer's cascode bias charges from zero. This applies when observe
  mode starts and when force mode ends.
- **Pad overshoot.** A 0.2 to 1.4 V channel change overshoots the pad by up to about
  0.36 V before it settles (settle.excursion_mv, section 6.1).
- **Kick into the selected input.** When a channel is selected, the bus, still at the
  previous input's level, shares its charge with the new input through its 1 kOhm source.
  The input moves by up to about 0.7 V and is back within 10 mV some 15 ns later
  (settle.input_kick_mv, section 6.1; duration from a ``signoff sim`` settle run at tt
  that kept its waveform). A node with a higher source impedance moves further and for
  longer.
- **Input range.** An observed or forced input must stay within 0.1 to 1.5 V. Nodes that
  swing to 5.5 V can be observed only through an attenuator, which is not part of this
  IP.
- **Power sequencing.** VDDH must be up before a deselected input rises above 3.6 V
  (section 4), and must rise no faster than 3 V/us while an input sits at 5.5 V. The
  powerup bench judges its 1 us and 1 ms ramps from VDDH at 3.0 V; its VDDL-loss run
  ramps VDDH in 10 ns with VDDL present and is judged only from 1.5 us.
- **Trim.** The DC error is given before trim. No trim is built into the IP.
- **Noise.** Noise was not simulated.
- **ESD.** The pad clamps are simulated as load and leakage only. No ESD event was
  simulated.
- **Core wiring.** Every leaf is drawn, but the core that joins them is not, so the
  wiring between the blocks (the bus above all) carries estimated loads and no coupling.
  The off-state disturbance on the drawn core is a pending row of
  ``signoff/rt_core.toml``.
