=========================
rein-tap design review
=========================

1. Result
=========

The plan was reviewed before any circuit was designed, in passes that had only the
specification and the plan. Each finding R1 to R10 was worked out by hand from the kit's
model files and the process specification, and the plan was changed as stated. A second
set of cases (C1 and C2) was raised later against the same plan. The first complete
schematic was then reviewed by reading its netlists and simulating it bench by bench
(L1 to L7), and the signed-off IP by reading it and by simulating corners and operating
points that the sign-off corners did not reach (S1 to S9). No limit was eased. The table
below gives each case, its severity, the fix and the bench or run that covers it. Row names in the last column are rows of
``signoff/reintap.toml`` unless another configuration is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A PMOS clamp strong enough for the 5 ns edge draws 0.1 to 0.3 mA from vmid into
       every deselected input below about 1.2 V at ff_hot and 3.0 V, and vmid collapses.
     - serious
     - The clamp is a keeper of at most 1 uA (0.3/8 um PMOS), and an NMOS assist gated by
       the input lifts mid to vmid during the edge.
     - offstate and vmid benches with other deselected inputs at 0.1 V and 5.5 V
       (offstate_stress, mid_rail), deselect bench (deselect_current), power bench
       (observe_power)
   * - R2
     - A falling 5.5 V edge takes about 1.1 pC from vmid through M1's gate, and with
       10 pF vmid dips to 1.86 V at ff_hot and 3.0 V.
     - serious
     - Four 70 x 70 um MIM capacitors (29 pF) on vmid, and a steady level of at least
       2.03 V.
     - offstate bench with in3 held at 5.5 V at vddh 3.0 and 3.6 V (offstate_stress),
       vmid bench (mid_rail)
   * - R3
     - Without vddl every latch can settle either way, and two channels on at once join a
       5.5 V node to a 0.2 V node.
     - moderate
     - rt_ls has a detector (a PMOS from its upper cascode bias against an NMOS gated by
       vddl, with a MIM from vddh so that it rises with a fast ramp) that holds the latch
       off while vddl is below about 0.7 V.
     - powerup bench: 1 us and 1 ms vddh ramps over mismatch samples and vddl removed in
       force mode (powerup_current, powerup_stress)
   * - R4
     - A selected or forced input above about 1.9 V overstresses M1.
     - moderate
     - The ratings allow 0 to 5.5 V only on deselected inputs and 0.1 to 1.5 V on a
       selected or forced one.
     - force bench prints the stress figure up to 1.5 V (force.stress_v in its log)
   * - R5
     - Latch contention is worst at ss, -40 C, vddl 1.08 V and vddh 3.6 V.
     - moderate
     - Latch set devices of 24/0.6 um under NMOS cascodes, against 2/0.5 um PMOS over
       PMOS cascodes.
     - lshift bench at vddh 3.0 and 3.6 V (level_shift_delay)
   * - R6
     - The power budget left out the clamp current.
     - moderate
     - Removed by R1.
     - power bench with three deselected inputs at 0.1 V (observe_power, idle_current)
   * - R7
     - The mid-rail window left only 70 mV at its floor.
     - moderate
     - A replica of the follower in the ladder, with the tap at 0.55 of vddh.
     - vmid bench at vddh 3.0 and 3.6 V (mid_rail)
   * - R8
     - The buffer pair's well connection trades headroom at 1.5 V against saturation at
       0.1 V.
     - moderate
     - The well is tied to vddh. In block runs of the buffer's schematic at ss_cold, the
       tail keeps 0.39 V at 1.5 V and the pair keeps 0.84 V at 0.1 V.
     - dcerr bench at 0.1, 0.8 and 1.5 V at every corner with mismatch (dc_error)
   * - R9
     - The thick oxide is rated 3.3 V from gate to source at 27 C, while a selected M2
       sees 3.5 V at vddh 3.6 V.
     - minor
     - Devices that can see more than 3.3 V are at least 0.6 um (NMOS) and 0.5 um (PMOS),
       and the datasheet states the excess.
     - offstate and force benches report the largest terminal voltage (offstate_stress)
   * - R10
     - The settling and CPU estimates were short.
     - minor
     - The settling budget carries 40 ns for the G2 rise and 10 ns for bus recovery.
     - settle bench at every corner (settling), the time printed by .ci/run
   * - C1
     - Bandwidth and phase margin were to be shown at one level, while at 0.1 V the
       output device leaves saturation and the loop slows.
     - moderate
     - The ac and loop benches sweep 0.1, 0.8 and 1.5 V and print the lowest. The output
       device is sized to keep a gain of about 5 at 0.1 V.
     - ac and loop benches (observe_bandwidth, phase_margin, bandwidth_at_0v1,
       phase_margin_at_0v1)
   * - C2
     - A falling input edge pulls G2 below ground through M2's overlap, so a latch PMOS
       wired to G2 sees more than 3.6 V at vddh 3.6 V.
     - moderate
     - G2 and G1 are driven through PMOS cascodes gated by vmref, and the G2 pull-downs
       are cascoded at vmref with gates that swing only to vmref, so no device that spans
       vss to vddh touches G2 or G1.
     - offstate bench at vddh 3.6 V (offstate_stress), channel-alone offstate bench on
       the drawn channel (``signoff/rt_channel.toml``)
   * - L1
     - vmid is only 0.43 V when vddh reaches 3.0 V on a 1 us ramp at ss_cold, and M1 of a
       5.5 V input sees 5.07 V for 1.36 us with vddh in range.
     - serious
     - Three of vmid's four MIM plates and vmref's plate return to vddh, so a ramp lifts
       vmid with it, and the follower sinks the excess. The plates carry no current once
       vddh is steady. vmid is 2.06 to 2.18 V when vddh reaches 3.0 V.
     - powerup bench, judged from the moment vddh reaches 3.0 V on the 1 us and 1 ms
       ramps (powerup_stress, mid_rail)
   * - L2
     - A latch pull-down that turns off kicks its latch node about 0.3 V below vss, and
       3.9 V reaches the latch PMOS, the off-level inverter and rt_ls at every select and
       mode change.
     - serious
     - One cascoded level shifter in rt_ls, used by both enables and by every channel.
       The nodes that a set device kicks touch only cascodes, the cross-coupled and
       output gates sit on protected nodes, and each output stage pulls up before its
       pull-down lets go.
     - lshift bench at every corner (level_shift_stress, level_shift_delay), settle bench
       (switching_stress), mode bench (mode_stress), powerup bench (powerup_stress)
   * - L3
     - No bench judges stress across mode changes.
     - serious
     - A mode bench on rt_top: idle, observe, channel change, force, observe, idle, then
       vddl lost for 1 us (2 us before the CI time was cut) and restored while
       observing, with deselected inputs at 5.5 V and 0.1 V.
     - mode bench at vddh 3.0 and 3.6 V (mode_stress, mode_thin_oxide_stress), with the
       pad's return time printed (modes.return_ns)
   * - L4
     - The settle bench asks 25 ns before a rising clock edge, the kindest phase.
     - moderate
     - Requests now arrive 2 ns after a rising edge, so registration waits almost a
       whole clock period.
     - settle bench (settling)
   * - L5
     - The phase margin has 3.8 degrees to spare on the schematic before extraction.
     - moderate
     - Miller capacitor 2.5 pF, tail 240 uA, nulling resistor 2.6 kOhm. The schematic
       gives 65.0 degrees at ff_hot and the extracted buffer 64.1 degrees.
     - loop bench on the extracted buffer (phase_margin here and in
       ``signoff/rt_buffer.toml``)
   * - L6
     - In the dead time M2's turn-off charge takes the floating bus to -0.23 V, the
       buffer saturates, and the pad waits 60 ns and overshoots.
     - moderate
     - G2 falls in two steps, a weak cascoded pull-down over about 50 ns so that M2's
       charge drains back to the input, then a delayed strong one that holds G2. At
       ss_cold the bus stays at 0.096 V after a 0.2 V input and settling falls from
       344 to 294 ns.
     - settle bench (settling, and settle.excursion_mv, settle.bus_low printed)
   * - L7
     - The leak bench holds the bus at its kindest level, the ac bench hides its DC
       gain, the dcerr bench computes a drift it never prints, and vmref dips when the
       force switch opens.
     - minor
     - leak sweeps the bus over 0.1 to 1.5 V and prints the worst (0.21 nA at 0.1 V,
       ff_hot), ac prints its DC gain and dcerr its drift. The force switch is now an
       NMOS alone whose gate does not load vmref.
     - leak bench (bus_leakage_stretch), ac bench (ac.dc_gain_db), dcerr bench
       (dcerr.drift_mv), mode bench (mode_stress)
   * - S1
     - A deselected input draws 1.23 uA at tt, -40 C and 3.6 V, and 1.36 uA at ff_cold,
       against the own 1 uA row, because the keeper's current follows its own Vsg.
     - serious
     - Each channel's keeper is a 1/4 um PMOS that mirrors a diode in rt_bias, fed 2 uA
       from vmid at a quarter of its current, in series with a 1/0.5 um PMOS that g2
       switches off while the channel is selected. Schematic runs of the deselect
       bench read 0.37 to 0.59 uA at the five corners and 0.52 uA at tt, -40 C, 3.6 V.
     - deselect bench at the five corners (deselect_current) and at tt, -40 C and
       3.6 V (deselect_current_cold); offstate bench at the five corners
       (offstate_stress, and offstate.mid_droop_mv printed)
   * - S2
     - The top NMOS of the sequencer's nand4 and nand3 sees 1.679 V at ss, -40 C and
       vddl 1.32 V against 1.65 V.
     - serious
     - Two compare outputs (xnor2) fell together when obs_en fell, because the request
       masked the channel number with obs_en, and left the stack's inner node 0.36 V
       below vss. The channel number is now compared unmasked, synthesis maps to no
       cell with three or four devices in series, and the power-on reset reaches the
       flops, whose reset path is a four-high stack, through an RC of about 2 ns
       (section 3).
     - settle and mode benches at the five corners (switching_thin_oxide_stress,
       mode_thin_oxide_stress) and at ss_cold with vddl 1.32 V
       (switching_thin_oxide_stress_cold, mode_thin_oxide_stress_cold)
   * - S3
     - The off-state disturbance is some 5 fF of input-to-bus coupling from failing,
       and none of the core's wiring is drawn.
     - serious
     - Not mended here: the core is drawn, with a bus shielded by vss, in the next
       piece of work. Every leaf is now drawn and simulated extracted.
     - offstate_disturb on the extracted core (``signoff/rt_core.toml``), pending
       until the core is drawn; its schematic figure is printed meanwhile
   * - S4
     - Datasheet bounds come from four corners but read as limits over the whole
       range, and the thick oxide's 3.3 V rating is not stated.
     - moderate
     - Every bound in the datasheet names its corners and run and takes the worse of
       the sign-off and crossed figures, and the oxide rating and its excess are
       stated (datasheet, sections 1 and 4).
     - datasheet section 6 tables, generated from the CI run by
       ``scripts/sheet_rows.py``, and the crossed-corner table of section 2
   * - S5
     - A select kicks the newly observed input, which no row or figure gives.
     - minor
     - The settle bench prints the selected input's largest excursion from its
       source level at each select, and the datasheet gives it.
     - settle bench (settle.input_kick_mv)
   * - S6
     - The README says the schematic blocks carry estimated wire loads, while rt_ls,
       rt_vmid, rt_bias and rt_pad have none and vmref, en, en_b and fsw none at the
       core.
     - minor
     - Every leaf, rt_ls included, is drawn and simulated extracted. rt_core carries
       estimated loads on vmref, vkeep, en, en_b and fsw besides bus, vmid, outi, pad
       and the inputs, until the core is drawn.
     - every bench of ``signoff/reintap.toml`` (each run's cells.spice lists the
       leaves as extracted)
   * - S7
     - The datasheet says that VDDH ramps faster than 1 us were not simulated, while
       the vddl-loss run ramps VDDH in 10 ns and judges its stress only from 1.5 us.
     - minor
     - The datasheet now says what is run. Judged from the moment VDDH reaches 3.0 V,
       that 10 ns ramp (VDDL present) puts 3.73 to 3.87 V on M1 of a 5.5 V input, so
       VDDH must rise no faster than 3 V/us, the fastest ramp judged by a row.
     - powerup bench (powerup_stress, 1 us and 1 ms ramps); schematic runs of the
       powerup bench judged from 10 ns (section 3)
   * - S8
     - No slew rate or full-power bandwidth is given.
     - minor
     - The settle bench prints the pad's 20 to 80 % slew rate of both changes, and the
       datasheet gives the slew rate and the full-power bandwidth it implies.
     - settle bench (settle.slew_rise_v_us, settle.slew_fall_v_us)
   * - S9
     - loop.sp says that outi drives only inn's gate, while it also drives rt_pad.
     - minor
     - The comment now says that outi also drives rt_pad on the source's
       low-impedance side.
     - loop bench (phase_margin)

2. Crossed corners
==================

The five sign-off corners pair slow transistors with a low supply and fast ones with a
high supply. Each block's shortest bench was also run once, outside CI, at the crossings
that the specification's ranges allow: sf and fs transistors at -40 and 125 C, each at
vddh 3.0 V with vddl 1.08 V and at vddh 3.6 V with vddl 1.32 V, and passives against
transistors (ss transistors with bcs passives, ff transistors with wcs passives, each at
-40 and 125 C, 3.0 V and 3.6 V respectively). ``make crossed`` runs them and writes
``build/crossed/summary.txt``. The benches run are listed below with the blocks they
judge.

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Bench
     - Blocks
     - Rows judged
   * - lshift
     - rt_ls, rt_channel
     - level_shift_delay, level_shift_stress, level_shift_thin_oxide_stress
   * - leak
     - rt_channel
     - bus_leakage_stretch (at 125 C whatever the corner)
   * - vmid
     - rt_vmid, rt_bias
     - mid_rail
   * - loop
     - rt_buffer
     - phase_margin, phase_margin_at_0v1
   * - ac
     - rt_buffer, rt_pad, rt_channel
     - observe_bandwidth, bandwidth_at_0v1, bandwidth_stretch
   * - offstate
     - rt_channel, rt_core
     - offstate_disturb, offstate_stress, thin_oxide_stress
   * - force
     - rt_pad
     - force_ron

The first run (buffer extracted, channel schematic) missed observe_bandwidth at two
corners: 7.4 MHz with ff transistors and wcs passives at -40 C, and 11.3 MHz with sf
transistors at -40 C and 3.6 V. At 1.5 V the buffer had latched at its top rail through
the force switch's PMOS (section 3). After the force switch became an NMOS alone, the
second run, with the buffer and the channel extracted, met every binding and own row at
all twelve crossings.

The third run (``make crossed`` on the tree of 2026-12-20, every leaf extracted, the
core's wiring estimated) again met every binding and own row at all twelve crossings and
missed only the bandwidth stretch row at the six crossings at 125 C (19.99 to
22.68 MHz). The table below gives the range of each row over them.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Row
     - Lowest
     - Highest
   * - observe_bandwidth (and bandwidth_at_0v1)
     - 19.99 MHz (ff, wcs, 125 C)
     - 30.41 MHz (ss, bcs, -40 C)
   * - phase_margin
     - 63.07 deg (ss, bcs, 125 C)
     - 67.12 deg (ff, wcs, 125 C)
   * - phase_margin_at_0v1
     - 68.47 deg (ss, bcs, -40 C)
     - 78.97 deg (ff, wcs, 125 C)
   * - mid_rail
     - 2.008 V (sf, 125 C, 3.0 V)
     - 2.521 V (fs, -40 C, 3.6 V)
   * - offstate_stress
     - 3.062 V (fs, -40 C, 3.6 V)
     - 3.476 V (sf, 125 C, 3.0 V)
   * - offstate_disturb
     - 1.78 mV (fs, 125 C, 3.0 V)
     - 2.53 mV (sf, -40 C, 3.6 V)
   * - level_shift_delay
     - 2.8 ns (ff, wcs, -40 C)
     - 8.4 ns (ss, bcs, -40 C)
   * - level_shift_stress
     - 2.901 V (fs, 125 C, 3.0 V)
     - 3.501 V (sf, 125 C, 3.6 V)
   * - force_ron
     - 132 Ohm (fs, -40 C, 3.6 V)
     - 245 Ohm (ss, bcs, 125 C)
   * - bus_leakage_stretch
     - 0.022 nA (ss, bcs)
     - 0.207 nA (ff, wcs)

That tree's rt_vmid had its MIMs 1.5 um apart, before the change for M5.f (section 3);
the crossed corners were not run again after it. Thin-oxide stress stays at or below
1.332 V in these benches (level shifter, sf, -40 C,
3.6 V). The crossed benches do not run the sequencer, so its thin-oxide rows are not
among them.

3. Failures met during design
=============================

Each entry gives what was seen, its cause and its fix, in the order met. Every figure
comes from a ``signoff sim`` run of the bench named, or from a block run of the same
netlists, at the corner named. Entries up to the mid-rail start-up were met on the
schematic before anything was drawn. Later ones say whether the buffer or the channel was
simulated extracted.

**Operating point of rt_core.** A plain ``.op`` of the whole core ended with every node
at NaN in about half of the mismatch samples. Whether it converged changed even when a
wire capacitor, which plays no part at DC, was removed. The smallest failing case was the buffer with its enable from
rt_ls. The cause was the 2/0.5 um PMOS that parks the buffer's bias line at vddh while it
is disabled. Newton's iterations that passed through the disabled state left the tail
and first stage floating and diverged. The PMOS was made 0.5/2 um, and every bench that
needs a settled state now ramps its supplies from zero in a transient run (``uic``)
instead of relying on ``.op``. The ac, loop, leak and lshift benches still take an
operating point.

**Floating cascode nodes.** The nodes between a deselected channel's G1 and G2 pull-up
PMOS and their cascodes were held by leakage alone, which the DC solver handled badly.
A 1/0.6 um NMOS gated by the off level now parks each node at vmid, which also holds the
cascode off with zero source-gate voltage.

**vmid held low at power-up.** At vddh 3.6 V the offstate bench came up with vmid at
0.72 V and two channels partly on, drawing 0.5 mA into in0. The G2 pull-down's gate was
driven from an inverter supplied by vmid. With vmid low that inverter could not turn on,
so G2 floated up, the channels closed and loaded vmid further, a stable wrong state.
The inverter and the cascode gates now take vmref, the ladder tap that nothing loads,
so a deselected channel is held off whatever vmid does.

**Sub-millivolt kicks above vddh.** At ss_hot and vddh 3.6 V a selected channel's G2 was
kicked 0.5 mV above vddh through M2, and its pull-down, with the gate at vss, read
3.6005 V from gate to drain. The pull-down now has an NMOS cascode at vmref. The
remaining kicks of at most 0.2 mV sit on nodes held at vddh by a conducting PMOS. The
stress figure is reported at 1 mV resolution because ngspice accepts each node within
reltol times its value (0.36 mV at 3.6 V with reltol 1e-4), so the simulation does not
resolve finer steps.

**Timestep too small at the buffer enable.** The power bench stopped with a timestep of
6e-22 s at the clock edge that enables the buffer. The benches that run the sequencer
first limited the step to 0.25 ns. Without that limit the function bench stopped the same
way at the force request, with the trouble on node clk, the 1 kOhm-driven clock input
that saw only gate capacitance. rt_top now carries estimated wire loads on its logic
inputs (20 fF) and on the sequencer's outputs (10 fF), the benches run with free steps,
and the function bench takes under 3 CPU-minutes at tt instead of 7.

**Buffer gain at 0.1 V.** The first buffer gave 33 to 45 dB at 0.1 V, because the output
NMOS has only 0.1 V across it there. The output device was made 3000/0.6 um so that it
runs near weak inversion, and the first-stage mirror was cascoded. The cascode's first
bias, a resistor in the signal path, made a low pole with the cascode gates and cost
phase margin, so the cascode has its own bias branch.

**Buffer offset.** A wide first-stage mirror gave 2.5 mV of offset sigma. Mirror devices
of 120/1.2 um bring it to about 1.6 mV, and the compensation capacitor grew to 1.8 pF to
recover the 3 degrees of phase margin that this cost.

**Idle current.** The first power run gave 138 uA in idle at tt against 150 uA, most of
it the mid-rail follower's 100 uA pull-up. The edges draw about 3 uA from vmid on
average and the decoupling covers each dip, so the pull-up was halved to 50 uA.

**Power-up bench run time.** The first power-up run took over six minutes, because the
clock source, at zero amplitude while vddl is absent, still set a time point at every
edge through the 1 ms ramp. The clock period is now 1 s in the runs without vddl.

**Bus kicked below ground in the dead time.** A settle run at ff_hot with every node
saved showed the floating bus at -0.39 V after a channel turned off, with the force
switch's PMOS gate at vddh, so that oxide saw 4.0 V in normal switching. The G2
pull-down was 8/0.6 um and G2 fell in a few nanoseconds, so M2's channel charge went to
the floating bus. The pull-down is now 3/0.6 um with its cascode and G2 falls in about
20 ns, the G1 pull-down is 8/0.5 um, and the force PMOS's gate is off at vmref from an
inverter inside rt_pad. A stress row on the settle bench (switching_stress) now covers
switching.

**Latch node below ground when a channel is deselected.** The same run showed a channel
latch node at about -0.3 V for about 1 ns as its logic input fell, through the
pull-down's gate-drain overlap, so the latch PMOS saw 3.9 V. NMOS cascodes at vmref
protected the pull-downs but not the PMOS. The cascoded level shifter of L2 removed the
case (settle bench, ff_hot: 3.896 V before, 3.499 V after).

**Loop bench with the mid-rail generator.** Adding rt_vmid to the loop bench made its
operating point fail at ss_cold, and the transient fallback left the 1 GH and 1 F loop
break unsettled (loop gain -180 dB). The loop is now closed at DC and opened by a voltage
source in series with the feedback, where outi drives only a gate, and the operating
point comes from a supply ramp. A rppd divider of the ladder's ratio stands in for
vmref in that bench.

**Mid-rail start-up after a fast vddh ramp.** At ss_cold, with vddh ramped to 3.0 V in
1 us, vddl absent and in0 held at 5.5 V, vmid was only 0.43 V when vddh reached 3.0 V,
and M1 and the assist of channel 0 saw 5.07 V until 2.36 us. The 50 uA pull-up alone
charged the 29 pF, and vmref lagged the ramp by about 0.25 V through the ladder's time
constant of about 150 ns. Three of vmid's four plates now return to vddh, so a vddh ramp
lifts vmid at 0.75 of its slope and the follower sinks the excess over the ladder's
level. vmref's plate also returns to vddh, with a 22 x 22 um plate to vss that sets its
share near the ladder's ratio. vmid is now 2.06 to 2.18 V when vddh reaches 3.0 V at
every corner, on both the 1 us and the 1 ms ramp, and the powerup_stress row is judged
from that moment (powerup bench). The plates carry no current once vddh is steady.

**dcerr sample stopped.** One mismatch sample at ss_cold and 0.1 V stopped with a
timestep too small while its latches settled during the supply ramp. The dcerr and
deselect benches limit the step (now 5 ns and 2 ns).

**Slower G2 fall alone (L6, first attempt).** A 0.5/1.2 um G2 pull-down, with or without a
weaker G1 pull-down, kept the bus at 0.10 V after a 0.2 V input at ss_cold (it had fallen
to -0.21 V) and cut settling from 353 to 291 ns. But a weak G1 pull-down let a rising
5.5 V edge lift G1 and put 3.84 V on it, and a weak G2 pull-down alone raised the pad
disturbance from 0.32 to 1.75 mV with 3.601 V on the channel's swb inverter (offstate
bench, ff_hot, 3.6 V). Both changes were undone. The two-step G2 fall of L6 keeps the
strong hold once G2 is down (0.33 mV, 3.193 V in the same run).

**Buffer margin cost bandwidth.** A larger Miller capacitor alone took the 0.1 V
bandwidth at ss_hot to 15.2 to 16.9 MHz. The tail current was raised with it to hold
gm1/Cc, which put the mirror device XM4 at the edge of saturation at ss_hot (vds 0.188 V
against vdsat 0.200 V). The cascode bias device XMB2 was resized to the cascodes' current
density (block operating-point runs of the buffer schematic).

**Buffer layout.** Under $PYTHON_EXE ``import pya`` succeeds, so the kit's PCell library
was not loaded and every PCell call returned nothing; the script now loads the library
whenever SG13_dev is missing. The kit's DRC deck derives a buried layer from NWell shrunk
by 1 um, which left a 0.76 um notch (NBL.b) against the well-tap ring, so the NWell was
widened. Lone gate contact pads were below the Metal1 minimum area (M1.d) and one pin
box was wider than its Metal3 wire (Pin.f_M3).

**Level-shifter redesign.** The first cascoded latch stalled with both sides near 1.8 V
(lshift, ss_cold, 3.0 V), because body effect lifted the PMOS cascodes' floor; their wells
were tied to their sources and they were widened to 12 um. ``out`` dipped 12 mV below vss
when its pull-down released before its pull-up acted, fixed by copies of the latch nodes
that fall late. en_b rose 7.6 mV above vddh at enable, fixed by an early pull on outb
from the logic input. A fast vddh ramp at ff_hot put 886 uA between inputs, because every
latch came up on before the detector acted; a MIM from vddh now lifts the detector with
the ramp. The forced channel stayed on after vddl was lost (333 uA), until the hold device
grew to 12 um and the detector was fed from the upper cascode bias. A long detector PMOS
gated from the lower cascode bias let its drain be kicked to -1.0 V (4.6 V across it,
lshift, ff_hot), so it was moved off that bias.

**vmid plates.** Returning every vmref plate to vddh made vmref and vmid overshoot to
2.27 V at ss_cold; a 22 x 22 um plate to vss brought them to 2.19 V. A DC sweep of the
bus after ``optran`` in the leak bench returned zero node voltages past its first point,
so the bench now takes one operating point per level.

**Channel layout.** The first DRC run found Metal2 notches between via pads on 0.3 um
tracks, a via pad 0.195 um from the vmid track, notches at a Metal5 tab and a TopMetal1
strap, TGO.a at the tap ends and M1.d on narrow strip pads. With the first layout the pad
disturbance at ff_hot and 3.6 V rose from 0.33 mV (schematic) to 3.07 mV, from 10.9 fF of
mid-to-bus wiring where Metal2 straps crossed M2's fingers. The bus and input now sit on
Metal1 bars beyond the gate ends, which gives 2.40 mV. What remains is M2's own strip
coupling.

**Extracted netlists slowed every bench.** Magic extracts each finger as a device, 381 in
the buffer and 108 in the channel against 20 and 54 in the schematics, and a dcerr run
took 20 s instead of 8. ``make extract`` merges parallel fingers of equal size and nets
into one instance with m, keeping each net's junction area and perimeter in total, and
signoff checks that netlist against the schematic. The phase margin on it equals Magic's
to 0.1 mdeg (64.0851 deg, ff_hot).

**Buffer latched through the force switch (crossed corners).** With ff transistors and wcs
passives at -40 C and 3.6 V, observe_bandwidth read 7.4 MHz, and 11.3 MHz at sf, -40 C,
3.6 V. At 1.5 V the buffer sat at the top rail with the bus at 3.3 V and the observed
input pulled to 2.3 V. The force switch's PMOS, off with its gate at vmref (2.43 V
there), conducted once outi rose a threshold above vmref, and closed a loop from the
buffer's output to its own input. The force switch is now a 300/0.6 um NMOS alone, which
gives 26.5 and 28.8 MHz at those corners and 265 Ohm of force resistance at ss_hot
(292 Ohm before).

**Disabled buffer kicked by the force switch.** When vddl is lost in force mode, and when
force mode is entered, the force switch's channel charge moves outi, and the 2.5 pF Miller
capacitor takes x below vss while XMS3 holds it with vddh on its gate (powerup bench,
ff_hot: 3.618 V; mode bench, ff_hot, 3.6 V: 3.649 V). XMS1 and XM6 also span the full
rail while the buffer is disabled. A 20 kOhm rppd in series with the switch's gate brought
the vddl-loss figure to 3.605 V. The disabled buffer now keeps every device off the full
rail: XMS3's gate comes from a node a threshold below en_b (XMS4, released by XMS5 once
ibias carries current), and XMS1, the cascode bias device XMB1 and the output PMOS XM6
each have a PMOS cascode with its gate on vss, whose source stops a threshold above vss.
The vddl-loss figure is 3.226 V and the mode bench's 3.448 V at ff_hot and 3.6 V, with no
buffer device among the five worst. The lowest extracted phase margin moved from 64.09 to
63.79 deg (ff_hot).

**Slow first enable at ss_cold.** With the stage-by-stage timing of the shorter function
bench, the first observed input after power-up (0.2 V) was not yet at the pad 390 ns after
the request at ss_cold: the pad sat at 1 mV for 300 ns. The buffer's cascode bias vcn
starts from vss when the buffer is enabled and charges about 9 pF of cascode gates with
20 uA, and until it is up the mirror cannot sink the pair's current. The function bench's
first phase now waits 600 ns (error 1.6 mV at ss_cold). A faster wake-up (a start-up
path or a bias kept alive while disabled) is not built; the time from a buffer enable to
a settled pad is therefore up to about 0.5 us at ss_cold, and also applies when force
mode ends.

**Pad overshoot on a large select change.** On the settle bench's 0.2 to 1.4 V change the
pad overshoots by 0.28 to 0.36 V before it settles. The output stage limits the slew
(1 mA into 30 pF), and once outi arrives the 240 uA tail must recharge XM5's gate of
about 8 pF. Settling is still 294 ns at ss_cold against 400 ns, and the excursion is
printed by the settle bench (settle.excursion_mv). No change was made.

**Runs that stopped in CI.** The first clean-clone CI runs of the drawn tree lost runs of
the settle (tt), power (ff_hot), powerup (ss_cold) and mode benches (ss_cold, and ff_hot
after the first repair) to "timestep too small" at a clock or request edge, with the
trouble on a logic input such as clk, rst_n or ch2. 50 fF on each logic input fixed the
powerup run, left the settle run stopped at the same edge and stopped the mode bench at
ff_hot. itl4 = 100 left the settle run stopped at that edge too. On a short settle run at
tt with a smooth tanh clock, which stopped at 0.22 us, gmin = 1e-11, abstol = 1e-10 and
maxord = 2 left the failure where it was, and trap integration, reltol = 1e-3 or no rshunt
moved it later within the run. A largest step of 1 ns (the clock's edge) ran that deck,
and the settle, powerup and mode decks that had stopped, to the end: settle at tt in 212
CPU-seconds (198 with a 5 ns cap), and the mode bench at ss_cold and ff_hot in 460 and
510. The whole-IP and powerup benches now give ngspice that largest step, and in the next
clean-clone CI every run of them finished. CI then took 28 minutes (194 CPU-minutes),
close to its 30-minute bound; the mode bench alone took 63 CPU-minutes. With KLU as the
matrix solver in the large transient benches (the same pad waveform to 0.2 mV in about
80 % of the time), and the ac bench's optran given again after each reset (at ss_cold
ngspice had spent minutes in gmin and source stepping before falling back to it), the next
clean- clone CI took 19 minutes (137 CPU-minutes). Every worst figure stayed within 0.02 %
(observe bandwidth 18.7975 to 18.7945 MHz, idle current 116.29 to 116.31 uA, settling
290.763 to 290.769 ns); the others were the same to their printed digits.

**Sequencer flow with an unconstrained clock.** With the clock created on a port name
that did not exist, the stock OpenROAD flow still finished with exit 0 and left every path
unconstrained, so its reports showed no negative slack. The flow bench now reads the
worst slack at each corner itself with OpenSTA and fails when a slack is missing or
infinite.

**Sequencer Liberty in the flow.** The platform's copies of the stdcell Liberty are an
older revision than the PDK's own files (0.1.3 against 0.1.4), with other cell
footprints. The flow configuration names the PDK's typical, slow and fast files, which are
also those that synthesis maps to.

**Two sequencer netlists.** The first flow run synthesised rt_seq again with the flow's
own Yosys script and routed 51 cells, while the benches simulate the 40 cells of
``make synth``. The flow now starts from the netlist of ``make synth``
(SYNTH_NETLIST_FILES), so the routed block is the one that was simulated, apart from the
buffers that the flow adds (section 6.3 of the datasheet).

**Hold at the fast corner.** With the inputs' minimum delay at 0 ns, the fast corner's
hold checks on the input paths failed before repair. The flow's own hold repair added 20
buffers on those paths, and the routed block has 0.16 ns of hold slack at the fast corner
with its 5% derate (flow bench, ``make flow`` on this tree).

**Model bandwidth 12 to 18 % high.** The first model's buffer had a dominant pole, one
more pole and a zero, fitted to the loop gain up to three times its crossover. The loop's
phase stays near -90 degrees up to about 10 MHz and then falls steeply, which one real
pole cannot follow, so the fit was poor (log residual 0.19 at 0.8 V) and the model's
bandwidth came out 12 to 18 % above the extracted core's at tt. A complex pole pair in
place of the second pole, fitted up to twice the crossover, brought the error to 5.4 %
(tt), 6.4 % (ss_hot) and 9.4 % (ss_cold).

**Model input network.** The remaining error came from the input. The buffer's input
pair is bootstrapped by the follower, which gives the bus a negative input conductance
near the crossover, and in the core the selected channel's gate capacitance, lossy
through its gate drive, cancels it. The model's channel now carries that capacitance,
half at each end, through a resistance fitted from a 20 MHz sine on the extracted
channel. The model bench then read 1.3 to 3.1 % at the four corners.

**Model fit refused under the Miller fault.** The bench refuses a loop fit whose log
residual exceeds a bound, so that a bad fit cannot report a margin. A bound of 0.1
refused the faulted buffer's fit (0.13), although its margin read within a degree of the
loop's. The bound is now 0.2; fits of the design reach 0.084 at most. Under the fault the
model's phase margin is 37.3 degrees at tt against 36.7 degrees on the loop, and its
unity-gain frequency moves from 31.9 to 38.1 MHz.

**Deselected channel's leakage sign.** With the bus at 0.8 V and 5.5 V on the input, the
extracted channel draws current from the bus at every corner, because the bus side's
junction leaks more than the input supplies. The first model applied the magnitude from
input to bus, the wrong way. The model now keeps the sign.

**Capacitances read at the plateaus' corners.** The channel deck reads its capacitances
from voltage ramps between DC plateaus. At 0.8 and 1.0 V the reading fell on a plateau's
corner and gave the deselected bus side 8 % high. They are now read on the falling ramp
alone.

**Triangle source.** A 20 mV triangle written as a pulse with zero width gave a flat top
and an abrupt drop in ngspice. The ripple decks use a piecewise-linear source that
repeats (r=0).

**Solver time of the model bench.** The core's AC at ss_cold took 170 s, about 50 s in
each transient operating point. With KLU the same bandwidth (to 1e-9) took 14 s a level.
KLU was compared with the default solver at ss_cold only, on the channel and core decks.
A shorter transient operating point (10 us in 50 ns steps) stopped with "timestep too
small" on the channel deck, so the ac bench's recipe stays. With Newton's first
iteration allowed, the buffer deck's AC found an operating point with no loop gain; it
now takes the transient one only.

**OpenVAF's target.** OpenVAF compiles for the host's CPU unless told otherwise, which
can give an object that another machine cannot load. The bench compiles with
``--target_cpu generic``.

**Datasheet runs.** ngspice read ``$level.txt`` in a control loop's file name as a
variable named ``level.txt``, so the response deck's output files carry no suffix. The
run of a deselected 5.5 V input under a 1 ms VDDH ramp stopped at ss_cold with
"timestep too small" on ch0 at 0.37 ms, with the same options as the powerup bench's slow
ramp, which runs to the end; a 1 TOhm shunt on every node (rshunt) ran it to the end, as
it does in the datasheet's settling deck.

**Keeper current when cold (S1).** The deselect bench at ff_cold read 1.358 uA, and
1.229 uA at tt, -40 C and 3.6 V, against 1 uA: the 0.3/8 um keeper's current is set by
its own Vsg, which is vmid, and rises when cold and with vddh. The keeper is now a mirror
from vmid of a diode in rt_bias that a 2 uA sink feeds, at a quarter of its current,
switched by g2 through a cascode. Schematic runs of the same bench read 0.37 (ss_cold) to
0.59 uA (ff_cold), and 0.52 uA at tt, -40 C and 3.6 V. The channel-alone offstate bench
at ff_cold and 3.6 V (extracted channel) puts mid within 1 uV of vmid on the square's
high plateaus and 3.055 V on its worst device.

**Sequencer stacks kicked below vss (S2).** The mode bench at ss, -40 C, vddh 3.6 V and
vddl 1.32 V read 1.679 V on the top NMOS of the sequencer's nand4 (x16) and nand3 (x13),
drain to source, 1 ns after obs_en fell. A run of the sequencer alone with the mode
bench's requests and 100 fF on each output gave the same 1.679 V and showed the cause:
leaving observe changed the mode compare and the channel compare at once, because the
request masked the channel number with obs_en, so two xnor2 outputs fell together into
the stack in about 80 ps. With both devices turning off, the inner node kept their
channel charge and sat 0.36 V below vss, below any junction's turn-on at -40 C, while the
output rose to vddl. A nand2 and a nand4 alone, both inputs falling together at ss,
-40 C and 1.32 V, put their inner node at -0.46, -0.38, -0.32, -0.27 and -0.24 V for
falls of 30 ps, 100 ps, 300 ps, 1 ns and 3 ns, so gentler edges help but cells of the
library cannot give them. The first attempt, a mapping without three- and four-high
stacks alone, moved the worst case to a nor2's PMOS stack whose two inputs rose
together (1.699 V, same run). The channel number is now compared unmasked (it selects
nothing in idle, so the outputs are unchanged, and the sequencer's testbench passes),
and synthesis maps to no cell with three or four devices in series. The sequencer alone
then read 1.625 V at ss_cold with vddl 1.32 V (a nand2 whose two compare inputs fall
together when sel0 and sel1 change at once) and 1.599 V before the change at ff_cold.
The whole mode bench, whose sequencer-alone copy had stopped before VDDL is lost, then
found 1.655 V at ss_cold, vddh 3.0 V and vddl 1.32 V, inside a flop (sg13g2_dfrbpq_1)
as the power-on reset fell with its 1 ns edge while VDDL began to fall: the flop's reset
path is a four-high stack, which no mapping avoids. A 5 ns reset edge took the sequencer
alone from 1.621 to 1.592 V, so rst_n now reaches the sequencer through an RC in
rt_top. At about 7 ns (20 kOhm and 0.3 pF) the mode bench read 1.623 V there, but in the
next CI run four of its twelve runs stopped with a timestep too small on clk about 5 ns
after reset fell, while the flops crossed their threshold slowly as VDDL fell. At about
2 ns (20 kOhm and 40 fF with the flops' inputs) the bench reads 1.627 V at that point
and ran at tt and 3.6 V, where the 7 ns RC had stopped.

**Start-up tolerance of the DC-error bench.** A truncation tolerance of 100 in the
DC-error bench's start-up gave the same error to every printed digit on nominal runs at
ss_cold and in 30 samples at ss_cold and 0.1 V, in about 60 % of the time. In the CI run
171 of its 450 runs stopped with a timestep too small near 40 ns, during the supply
ramp; the bench is back at the default tolerance.

**Model fault at the fifth corner.** Under the planted Miller-capacitor fault, the
model bench refuses its loop fit at ff_cold and 1.5 V (worst log residual 0.229 against
its 0.2 bound; the margin that fit gives, 36.7 deg, fails the row plainly), so that row
errs rather than fails and signoff does not count the fault as caught. More starting
points for the fit found the same optimum. Fitted up to 1.5 times the crossover instead
of twice, the same faulted loop reads a residual of 0.060 and 37.5 deg, and the design's
loops at the five corners 0.044 at most (0.085 before), their margins within 1.4 deg of
the wider fit's (fits of the CI run's loop data, read again). The fit now stops at 1.5
times the crossover, and the bound stays at 0.2.

**Leaves drawn.** The level shifter became a cell of its own, placed by the channel.
With a 1 um gap between the channel's and the level shifter's well-tap rows, the two
PCells' buried layers were 0.52 um apart (NBL.b); the channel's row now stops 0.3 um
short and a Metal1 bridge joins them. The first keeper order ran mid's column 0.65 um
beside vmid's for 23 um and took their coupling from 0.96 to 3.9 fF; XPkeep now sits
between them (1.0 fF). In rt_bias a 0.39 um via pad on a 0.3 um dummy bus left a
Metal2 notch (M2.b). In rt_vmid the ladder's segments at a 0.9 um pitch left 0.04 um
slivers of their heads' pSD and EXTBlock (pSD.b, EXTB.b), so one box of each covers the
array; the ntap1 PCells draw a buried layer 0.24 um around themselves, which broke the
3.2 um spacing between the vmid and vmref wells (NBL.c, NBL.d) until the follower moved
1.2 um. In rt_pad the via pads on the series resistor's pad-side head stuck out of the
Metal2 band (M2.b, 38 errors), and LVS refused a port with no shape (vddh, which no pad
device uses), so it has a labelled Metal2 piece. The ladder and the bias resistor are
drawn and listed as series units (60 of 7.5 um, 20 of 24 um), because each unit brings
its own heads (about 140 Ohm) and the extraction simulates them; the ladder's ratio is
0.55 with the heads included.

**Space beside rt_vmid's MIM plates (M5.f).** Each MIM's Metal5 bottom plate reaches 0.6
um past the MIM, so with the MIMs 1.5 um apart the plates stood 0.3 um apart, where
lines wider than 10 um need 0.6 um over a run of more than 10 um: six sites, between the
vddh and vss plates and in the notches that short straps left between plates of one net.
The kit's KLayout deck runs the rule as a separation of each metal from its own parts
wider than 10 um, which reported none of these sites, where both sides are wide or a
notch lies in one shape. The MIMs are now 2 um apart (0.8 um between the vddh and vss
plates), the gaps between plates of one net are filled along their whole side, and
``make widespace`` (in ``make test``) checks the rule on Metal1 to Metal5 of every drawn
block; on the previous layout it finds the same six sites.

**Power-up bench at ss_cold over mismatch.** With the keeper mirror and the listed
resistor units, three of five mismatch samples at ss_cold stopped in the 1 ms ramp with
a timestep too small on node ch2 near 0.29 ms, with or without KLU and with a 1 TOhm
shunt. A largest step of 0.5 us runs all five (CI runs mismatch samples of this bench at
tt only).

**Fast VDDH ramp with VDDL present (S7).** The vddl-loss run ramps VDDH in 10 ns with
VDDL already up. Judged from 10 ns, when VDDH reaches 3.0 V, its largest device voltage
is M1's gate to drain in the channel whose input sits at 5.5 V: 3.73 V (ff_hot),
3.85 V (ff_cold) and 3.87 V (ss_cold), in ``signoff sim`` runs of the powerup bench on
the schematic. M1's gate comes from vmid through the slow G1 pull-down, which lags such a
ramp. The 1 us and 1 ms ramps hold 3.6 V from that moment (powerup_stress), so the
datasheet asks for a VDDH ramp of at most 3 V/us. The run's row keeps judging it from
1.5 us, where it serves the loss of VDDL.

**Channel-alone disturbance.** The channel's own offstate bench prints the bus's
disturbance with the bus held through 1 kOhm (offstate_channel.bus_disturb_mv), which is
not the pad figure of the offstate row: 3.63 mV on the schematic at ff_hot and 3.6 V
before and after the keeper change, and 8.1 to 8.7 mV with the drawn channel. No row
holds it; the pad figure on the core stays the one judged.

4. Open points
==============

These were seen in the runs named above and are not covered by a row of the
specification; none of them is mended yet.

- **CI time.** The CI run of 2026-12-24, with the whole sign-off of the seven
  configurations, took 39 minutes on 8 cores, over the 30 minutes aimed at. Every leaf
  now simulates extracted (the ladder and bias resistors alone are 80 resistor units),
  five corners run where four did, and the rows of S1 and S2 add points. The benches
  were made cheaper where the figures stay the same to their printed digits (KLU in the
  ac, level-shifter, deselect, force and leak benches; a looser truncation tolerance in
  the DC-error bench's start-up; VDDL lost for 1 us instead of 2 in the mode bench). The
  largest remaining costs are the mode bench (twelve runs of 4.5 us of the whole IP with
  its sequencer), the DC-error bench (450 runs, each a start-up of the whole core) and
  the function and settle benches. No row, corner, level or sample was dropped.
- **Wake-up time.** The time from a buffer enable to a settled pad is up to about 0.5 us
  at ss_cold (section 3, slow first enable). No row asks for it; a user who leaves force
  mode or enables observe mode should wait that long. It is also most of the DC-error
  bench's run time.
- **Pad overshoot.** The settle bench's 0.2 to 1.4 V change overshoots the pad by up to
  about 0.36 V (settle.excursion_mv). A node that the tester drives from the pad through
  another path would see it.
- **Kick into the selected input.** A select connects the bus, still at the previous
  input's level, to the new input through its 1 kOhm source: the input moves by up to
  about 0.7 V for some 15 ns (settle.input_kick_mv, S5). No row holds it.
- **Stress margin in the mode bench.** The largest device voltage over the mode bench is
  about 3.5 V (CI run), about 0.1 V short of the 3.6 V row.
- **Thin-oxide margin in the sequencer.** At ss_cold with vddl 1.32 V the sequencer's
  worst device reads about 1.62 V against 1.65 V (section 3, S2), a two-high NMOS stack
  whose two compare inputs fall together when sel0 and sel1 change at once. The figure
  moves by some 10 mV with the simulator's step (1.458 to 1.470 V at tt for largest steps
  of 1, 2 and 5 ns).
- **DC error spread.** With every leaf extracted, the 3-sigma band of the DC error widened
  from about +-4 mV to about +-6 mV (sigma from about 1.35 to 2.0 mV at tt); the cause is
  not analysed. The row holds with some 5 mV to spare.
- **Solver trouble with the extracted rt_bias.** With rt_bias extracted, the model
  bench's channel deck found no transient operating point with KLU at ss_cold (timestep
  too small on a node of the reference resistor's chain), and the datasheet's
  below-range deck stopped at ff_cold at its first time point (a singular matrix on an
  internal node of one resistor unit). Both run with the schematic rt_bias; the channel
  deck now runs without KLU (about four times slower), and the datasheet's curves were not
  redrawn on this tree.
- **Disturbance margin.** The core's pad disturbance is at most about 2.7 mV (CI run,
  ff_cold, 3.6 V) and 2.53 mV at the crossed corners, against 5 mV, with the core's
  wiring estimated (S3, the next piece of work).
- **Drawn level shifter.** The latch halves are now drawn once and mirrored in their own
  cell, with alike neighbours. No mismatch run was made on the drawn level shifter.
- **Fast supply ramps.** A VDDH ramp of 10 ns with VDDL present puts up to 3.87 V on M1
  of a 5.5 V input (section 3, S7); the datasheet asks for at most 3 V/us.
- **Power-up bench over mismatch.** CI runs the power-up bench's mismatch samples at tt
  only. At ss_cold they needed the slow ramp's step capped at 0.5 us (section 3).
- **Routed sequencer.** The benches simulate the sequencer's netlist before placement.
  The flow adds hold and clock buffers, which only the flow's timing sees.
- **Model's force path.** The model's force path (series resistor, force switch and
  channel) takes its parameters from the block fits, but was not compared with the force
  bench. Its slew rates were compared with transistors only inside the buck-ripple
  capture at tt.
