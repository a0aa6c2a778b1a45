// Polarity swap unit, behavioural

`include "constants.vams"
`include "disciplines.vams"

// smooth ramp, ln(1 + exp(x)) without overflow
`define SOFTPLUS(x) ((x) > 30.0 ? (x) : ln(1.0 + exp(x)))

// share of a path's on conductance at gate voltage vg, 1 at vg = vdd
`define ON_FRACTION(vg) (`SOFTPLUS(((vg) - vth) / vslope) / `SOFTPLUS((vdd - vth) / vslope))

// current of an off path that turns on past von, less its slope at zero
`define TURN_ON(v, gon, von, vsm) ((gon) * ((vsm) * (`SOFTPLUS(((v) - (von)) / (vsm)) \
    - `SOFTPLUS((-(v) - (von)) / (vsm))) - 2.0 * exp(-(von) / (vsm)) / (1.0 + exp(-(von) / (vsm))) * (v)))

module cross_unit(c1_p, c1_n, c2_p, c2_n, ctrl, vss);
    inout c1_p, c1_n, c2_p, c2_n, ctrl, vss;
    electrical c1_p, c1_n, c2_p, c2_n, ctrl, vss;

    // gate voltages of the straight (g_lp) and cross (g_hp) paths
    electrical g_lp, g_hp;

    parameter real vdd = 1.8 from (0:inf);

    // paths, each a stack of two switches: on resistance and capacitance across the stack
    parameter real ron_straight = 3.2 from (0:inf);
    parameter real ron_cross = 3.2 from (0:inf);
    parameter real c_straight = 0.2p from [0:inf);
    parameter real c_cross = 0.2p from [0:inf);
    parameter real g_off = 0 from [0:inf);

    // node capacitance of each line, c1 and c2 sides
    parameter real c_in = 0.3p from [0:inf);
    parameter real c_out = 0.3p from [0:inf);

    // odd current of an off path as it turns on: channel conductance, onset and smoothing
    parameter real gon_straight = 0 from [0:inf);
    parameter real von_straight = 2 from (0:inf);
    parameter real vsm_straight = 0.1 from (0:inf);
    parameter real gon_cross = 0 from [0:inf);
    parameter real von_cross = 2 from (0:inf);
    parameter real vsm_cross = 0.1 from (0:inf);

    // gate drive
    parameter real tau_straight = 30n from (0:inf);
    parameter real tau_cross = 20n from (0:inf);
    parameter real vth = 0.45 from (0:inf);
    parameter real vslope = 0.05 from (0:inf);

    real bit, on_straight, on_cross, off_straight, off_cross, g_straight, g_cross;
    real vs_p, vs_n, vc_p, vc_n;

    analog begin
        // control level, as the driver's inverters see it
        bit = vdd * 0.5 * (1.0 + tanh((V(ctrl, vss) - 0.5 * vdd) / (0.02 * vdd)));

        // gates follow through their feed resistors
        I(g_lp) <+ (V(g_lp) - (vdd - bit)) * 1e-3 + tau_straight * 1e-3 * ddt(V(g_lp));
        I(g_hp) <+ (V(g_hp) - bit) * 1e-3 + tau_cross * 1e-3 * ddt(V(g_hp));

        on_straight = `ON_FRACTION(V(g_lp));
        on_cross = `ON_FRACTION(V(g_hp));
        off_straight = 1.0 - min(on_straight, 1.0);
        off_cross = 1.0 - min(on_cross, 1.0);
        g_straight = on_straight / ron_straight + g_off;
        g_cross = on_cross / ron_cross + g_off;

        // node capacitance
        I(c1_p, vss) <+ c_in * ddt(V(c1_p, vss));
        I(c1_n, vss) <+ c_in * ddt(V(c1_n, vss));
        I(c2_p, vss) <+ c_out * ddt(V(c2_p, vss));
        I(c2_n, vss) <+ c_out * ddt(V(c2_n, vss));

        // straight paths, c1_p to c2_p and c1_n to c2_n
        vs_p = V(c1_p, c2_p);
        vs_n = V(c1_n, c2_n);
        I(c1_p, c2_p) <+ c_straight * ddt(vs_p) + g_straight * vs_p
            + off_straight * `TURN_ON(vs_p, gon_straight, von_straight, vsm_straight);
        I(c1_n, c2_n) <+ c_straight * ddt(vs_n) + g_straight * vs_n
            + off_straight * `TURN_ON(vs_n, gon_straight, von_straight, vsm_straight);

        // cross paths, c1_p to c2_n and c1_n to c2_p
        vc_p = V(c1_p, c2_n);
        vc_n = V(c1_n, c2_p);
        I(c1_p, c2_n) <+ c_cross * ddt(vc_p) + g_cross * vc_p
            + off_cross * `TURN_ON(vc_p, gon_cross, von_cross, vsm_cross);
        I(c1_n, c2_p) <+ c_cross * ddt(vc_n) + g_cross * vc_n
            + off_cross * `TURN_ON(vc_n, gon_cross, von_cross, vsm_cross);
    end
endmodule
