=========================
rein-tap design review
=========================

1. Result
=========

The plan was reviewed before any circuit was designed, in passes that had only the
specification and the plan. Each finding below was worked out by hand from the kit's
model files and the process specification, and the plan was changed as stated. A second
set of cases (C1 and C2) was raised later against the same plan. No limit was eased.
The table below gives each case, its severity, the fix and the bench or run that covers it.
Row names in the last column are rows of ``signoff/reintap.toml``.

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
     - Each latch has a detector (a weak PMOS against an NMOS gated by vddl) that holds
       it off while vddl is below about 0.7 V.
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
     - Latch pull-downs of 6/0.6 um against 0.5/2 um PMOS.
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
     - G2 and G1 are driven through PMOS cascodes gated by vmref, and the G2 pull-down's
       gate swings only to vmref, so no device that spans vss to vddh touches G2 or G1.
     - offstate bench at vddh 3.6 V (offstate_stress)

2. Failures met during design
=============================

Each entry gives what was seen, its cause and its fix. Every figure here comes from a
schematic simulation, a ``signoff sim`` run of the bench named or a block run of the
schematic, since nothing is drawn yet.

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
now limit the step to 0.25 ns, which costs about a third more time.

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
pull-down's gate-drain overlap, so the latch PMOS saw 3.9 V. NMOS cascodes at vmref now
protect the pull-downs but not the PMOS. This case is open (switching_stress, attempt 1).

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
deselect benches now limit the step to 2 ns.
