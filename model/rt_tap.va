// =============================================================================
// rt_tap.va  behavioural model of the rein-tap test bus
// =============================================================================

// The model leaves out noise, supply dependence (each corner has its own fit),
// the loss of vddl, the sequencer and its dead time, mismatch, device stress,
// the buffer's output swing limits and the pad clamps' breakdown. Defaults are
// the fit at tt (3.3 V, 27 C) and 0.8 V.

`include "constants.vams"
`include "disciplines.vams"

module rt_tap(in0, in1, in2, in3, pad, vss);
    inout in0, in1, in2, in3, pad, vss;
    electrical in0, in1, in2, in3, pad, vss;
    electrical bus, gate, outi, n1, n2, n3;

    // mode
    parameter integer sel      = 0 from [0:3];
    parameter integer force_on = 0 from [0:1];

    // channels
    parameter real ron_lo    = 19.10    from (0:inf);   // Ohm at v_lo
    parameter real ron_mid   = 24.99    from (0:inf);   // Ohm at v_mid
    parameter real ron_hi    = 45.97    from (0:inf);   // Ohm at v_hi
    parameter real c_ch      = 1.498e-12 from [0:inf);  // selected channel, both ends
    parameter real r_ch      = 326.7    from (0:inf);   // its gate drive
    parameter real c_in      = 30e-15   from [0:inf);   // wire at each input
    parameter real c_off     = 3.547e-15 from [0:inf);  // input to bus, deselected
    parameter real i_leak    = -5.4e-14;               // into the bus, each deselected
    parameter real c_bus     = 0.7831e-12 from [0:inf); // bus to ground

    // buffer, loop gain into the tester
    parameter real vos       = -0.1265e-3;              // V
    parameter real a0        = 5.067e4  from (1:inf);
    parameter real f_p1      = 777.1    from (0:inf);   // Hz
    parameter real f_p2      = 64.90e6  from (0:inf);   // pole pair, Hz
    parameter real zeta2     = 0.8065   from (0:inf);   // its damping
    parameter real f_z       = 50.28e6  exclude 0;      // Hz, negative in the right half-plane
    parameter real c_bo      = 0.2171e-12 from [0:inf); // input pair, bus to outi
    parameter real sr_rise   = 27.38e6  from (0:inf);   // V/s at the pad
    parameter real sr_fall   = 77.65e6  from (0:inf);

    // pad
    parameter real rs        = 99.64    from (0:inf);
    parameter real c_pad     = 0.1987e-12 from [0:inf);
    parameter real r_fsw     = 8.327    from (0:inf);   // force switch

    // fitted levels of the on-resistance
    parameter real v_lo      = 0.1;
    parameter real v_mid     = 0.8;
    parameter real v_hi      = 1.5;

    real t1, t2, tz, on0, on1, on2, on3;
    real err, limit, drive;

    // on-resistance, the parabola through the three fitted levels
    analog function real ron;
        input v, vl, vm, vh, rl, rm, rh;
        real v, vl, vm, vh, rl, rm, rh;
        begin
            ron = rl * (v - vm) * (v - vh) / ((vl - vm) * (vl - vh))
                + rm * (v - vl) * (v - vh) / ((vm - vl) * (vm - vh))
                + rh * (v - vl) * (v - vm) / ((vh - vl) * (vh - vm));
        end
    endfunction

    analog begin
        t1    = 1 / (`M_TWO_PI * f_p1);
        t2    = 1 / (`M_TWO_PI * f_p2);
        tz    = 1 / (`M_TWO_PI * f_z);
        on0   = (sel == 0);
        on1   = (sel == 1);
        on2   = (sel == 2);
        on3   = (sel == 3);

        // channels: Ron when selected, coupling when not
        I(in0, bus) <+ on0 * V(in0, bus) / ron((V(in0, vss) + V(bus, vss)) / 2,
                                               v_lo, v_mid, v_hi, ron_lo, ron_mid, ron_hi)
                     + (1 - on0) * c_off * ddt(V(in0, bus));
        I(in1, bus) <+ on1 * V(in1, bus) / ron((V(in1, vss) + V(bus, vss)) / 2,
                                               v_lo, v_mid, v_hi, ron_lo, ron_mid, ron_hi)
                     + (1 - on1) * c_off * ddt(V(in1, bus));
        I(in2, bus) <+ on2 * V(in2, bus) / ron((V(in2, vss) + V(bus, vss)) / 2,
                                               v_lo, v_mid, v_hi, ron_lo, ron_mid, ron_hi)
                     + (1 - on2) * c_off * ddt(V(in2, bus));
        I(in3, bus) <+ on3 * V(in3, bus) / ron((V(in3, vss) + V(bus, vss)) / 2,
                                               v_lo, v_mid, v_hi, ron_lo, ron_mid, ron_hi)
                     + (1 - on3) * c_off * ddt(V(in3, bus));

        // Leakage was fitted with 5.5 V on the input and the bus at 0.8 V, where
        // the bus side's junction draws more than the input gives, so i_leak is
        // negative. The model holds it at every input level.
        I(vss, bus) <+ (4 - on0 - on1 - on2 - on3) * i_leak;

        // capacitance
        I(in0, vss) <+ c_in * ddt(V(in0, vss));
        I(in1, vss) <+ c_in * ddt(V(in1, vss));
        I(in2, vss) <+ c_in * ddt(V(in2, vss));
        I(in3, vss) <+ c_in * ddt(V(in3, vss));
        I(bus, vss) <+ c_bus * ddt(V(bus, vss));

        // The selected channel's capacitance is half at each end, to its gates,
        // which the level shifter holds through r_ch. The loss this adds near
        // 30 MHz offsets the buffer's negative input conductance.
        I(in0, gate) <+ on0 * c_ch / 2 * ddt(V(in0, gate));
        I(in1, gate) <+ on1 * c_ch / 2 * ddt(V(in1, gate));
        I(in2, gate) <+ on2 * c_ch / 2 * ddt(V(in2, gate));
        I(in3, gate) <+ on3 * c_ch / 2 * ddt(V(in3, gate));
        I(bus, gate) <+ c_ch / 2 * ddt(V(bus, gate));
        I(gate, vss) <+ V(gate, vss) / r_ch;

        // Buffer: A0 (1 + s/wz) / ((1 + s/w1) (1 + 2 zeta2 s/w2 + s^2/w2^2)).
        // The dominant node is driven through a tanh whose limit makes its rate,
        // and so the pad's, the fitted slew rate. Each state node carries 1 mS.
        err   = (1 - force_on) * (V(bus, vss) + vos - V(outi, vss));
        limit = (err > 0) ? sr_rise * t1 : sr_fall * t1;
        drive = limit * tanh(a0 * err / limit);
        I(n1, vss) <+ 1m * (t1 * ddt(V(n1, vss)) + V(n1, vss) - drive);
        I(n2, vss) <+ 1m * (t2 * ddt(V(n2, vss)) - V(n3, vss));
        I(n3, vss) <+ 1m * (t2 * ddt(V(n3, vss)) + 2 * zeta2 * V(n3, vss) + V(n2, vss) - V(n1, vss));

        // observe drives outi; force disables the buffer and closes the force switch
        if (force_on == 0) begin
            V(outi, vss) <+ V(n2, vss) + tz * ddt(V(n2, vss));
            I(bus, outi) <+ c_bo * ddt(V(bus, outi));
        end else
            I(outi, bus) <+ V(outi, bus) / r_fsw;

        // pad
        I(outi, pad) <+ V(outi, pad) / rs;
        I(pad, vss)  <+ c_pad * ddt(V(pad, vss));
    end
endmodule
