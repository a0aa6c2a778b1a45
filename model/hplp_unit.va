// Switched HP/LP unit, behavioural

`include "constants.vams"
`include "disciplines.vams"

// smooth ramp, ln(1 + exp(x)) without overflow
`define SOFTPLUS(x) ((x) > 30.0 ? (x) : ln(1.0 + exp(x)))

// share of a switch's on conductance at gate voltage vg, 1 at vg = vdd
`define ON_FRACTION(vg) (`SOFTPLUS(((vg) - vth) / vslope) / `SOFTPLUS((vdd - vth) / vslope))

// current of an off switch that turns on past von, less its slope at zero
`define TURN_ON(v, gon, von, vsm) ((gon) * ((vsm) * (`SOFTPLUS(((v) - (von)) / (vsm)) \
    - `SOFTPLUS((-(v) - (von)) / (vsm))) - 2.0 * exp(-(von) / (vsm)) / (1.0 + exp(-(von) / (vsm))) * (v)))

module hplp_unit(in_p, in_n, out_p, out_n, ctrl, vss);
    inout in_p, in_n, out_p, out_n, ctrl, vss;
    electrical in_p, in_n, out_p, out_n, ctrl, vss;

    // inner nodes of each line
    electrical x_p, t_p, xo_p, y_p, x_n, t_n, xo_n, y_n;
    electrical li_p, lo_p, ly_p, li_n, lo_n, ly_n;

    // gate voltages of the series (LP) and shunt (HP) switches
    electrical g_lp, g_hp;

    // supply, and coils of one line with their Q taken at f_q
    parameter real vdd = 1.8 from (0:inf);
    parameter real ls_in = 1n from [0:inf);
    parameter real ls_out = 1n from [0:inf);
    parameter real lp = 5n from (0:inf);
    parameter real q_coil = 15 from (0:inf);
    parameter real f_q = 2.44e9 from (0:inf);

    // network, per line
    parameter real cs = 3p from (0:inf);
    parameter real cp = 0.3p from (0:inf);
    parameter real cx = 0.1p from [0:inf);
    parameter real ct = 0.3p from [0:inf);
    parameter real cy = 0.1p from [0:inf);
    parameter real ron_s = 1.6 from (0:inf);
    parameter real ron_p = 6.3 from (0:inf);
    parameter real gs_off = 0 from [0:inf);
    parameter real gp_off = 0 from [0:inf);

    // odd current of an off switch as it turns on: channel conductance, onset and smoothing
    parameter real gon_s = 0 from [0:inf);
    parameter real von_s = 1 from (0:inf);
    parameter real vsm_s = 0.1 from (0:inf);
    parameter real gon_p = 0 from [0:inf);
    parameter real von_p = 1 from (0:inf);
    parameter real vsm_p = 0.1 from (0:inf);

    // gate drive, series (LP) and shunt (HP) switch gates
    parameter real tau_s = 30n from (0:inf);
    parameter real tau_p = 20n from (0:inf);
    parameter real vth = 0.45 from (0:inf);
    parameter real vslope = 0.05 from (0:inf);

    real bit, on_s, on_p, off_s, off_p, r_in, r_out, r_p;
    real v1_p, v2_p, v3_p, v1_n, v2_n, v3_n;

    analog begin
        // control level, as the driver's inverters see it
        bit = vdd * 0.5 * (1.0 + tanh((V(ctrl, vss) - 0.5 * vdd) / (0.02 * vdd)));

        // gates follow through their feed resistors
        I(g_lp) <+ (V(g_lp) - (vdd - bit)) * 1e-3 + tau_s * 1e-3 * ddt(V(g_lp));
        I(g_hp) <+ (V(g_hp) - bit) * 1e-3 + tau_p * 1e-3 * ddt(V(g_hp));

        on_s = `ON_FRACTION(V(g_lp));
        on_p = `ON_FRACTION(V(g_hp));
        off_s = 1.0 - min(on_s, 1.0);
        off_p = 1.0 - min(on_p, 1.0);

        // coil losses at f_q
        r_in = `M_TWO_PI * f_q * ls_in / q_coil;
        r_out = `M_TWO_PI * f_q * ls_out / q_coil;
        r_p = `M_TWO_PI * f_q * lp / q_coil;

        // series coils
        V(in_p, li_p) <+ ls_in * ddt(I(in_p, li_p));
        V(li_p, x_p) <+ r_in * I(li_p, x_p);
        V(xo_p, lo_p) <+ ls_out * ddt(I(xo_p, lo_p));
        V(lo_p, out_p) <+ r_out * I(lo_p, out_p);
        V(in_n, li_n) <+ ls_in * ddt(I(in_n, li_n));
        V(li_n, x_n) <+ r_in * I(li_n, x_n);
        V(xo_n, lo_n) <+ ls_out * ddt(I(xo_n, lo_n));
        V(lo_n, out_n) <+ r_out * I(lo_n, out_n);

        // shunt coil, centre tap on vss
        V(y_p, ly_p) <+ lp * ddt(I(y_p, ly_p));
        V(ly_p, vss) <+ r_p * I(ly_p, vss);
        V(y_n, ly_n) <+ lp * ddt(I(y_n, ly_n));
        V(ly_n, vss) <+ r_p * I(ly_n, vss);

        // node capacitance
        I(x_p, vss) <+ cx * ddt(V(x_p, vss));
        I(xo_p, vss) <+ cx * ddt(V(xo_p, vss));
        I(t_p, vss) <+ ct * ddt(V(t_p, vss));
        I(y_p, vss) <+ cy * ddt(V(y_p, vss));
        I(x_n, vss) <+ cx * ddt(V(x_n, vss));
        I(xo_n, vss) <+ cx * ddt(V(xo_n, vss));
        I(t_n, vss) <+ ct * ddt(V(t_n, vss));
        I(y_n, vss) <+ cy * ddt(V(y_n, vss));

        // series arms, Cs across the series switch
        v1_p = V(x_p, t_p);
        v2_p = V(t_p, xo_p);
        v1_n = V(x_n, t_n);
        v2_n = V(t_n, xo_n);
        I(x_p, t_p) <+ cs * ddt(v1_p) + (on_s / ron_s + gs_off) * v1_p
            + off_s * `TURN_ON(v1_p, gon_s, von_s, vsm_s);
        I(t_p, xo_p) <+ cs * ddt(v2_p) + (on_s / ron_s + gs_off) * v2_p
            + off_s * `TURN_ON(v2_p, gon_s, von_s, vsm_s);
        I(x_n, t_n) <+ cs * ddt(v1_n) + (on_s / ron_s + gs_off) * v1_n
            + off_s * `TURN_ON(v1_n, gon_s, von_s, vsm_s);
        I(t_n, xo_n) <+ cs * ddt(v2_n) + (on_s / ron_s + gs_off) * v2_n
            + off_s * `TURN_ON(v2_n, gon_s, von_s, vsm_s);

        // shunt arms, Cp across the shunt stack
        v3_p = V(t_p, y_p);
        v3_n = V(t_n, y_n);
        I(t_p, y_p) <+ cp * ddt(v3_p) + (on_p / ron_p + gp_off) * v3_p
            + off_p * `TURN_ON(v3_p, gon_p, von_p, vsm_p);
        I(t_n, y_n) <+ cp * ddt(v3_n) + (on_p / ron_p + gp_off) * v3_n
            + off_p * `TURN_ON(v3_n, gon_p, von_p, vsm_p);
    end
endmodule
