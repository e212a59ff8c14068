`include "disciplines.vams"

// the defaults are the typical corner's fit (signoff sim signoff/copixeltanh.toml model --corner tt); a deck
// gives each corner's own from the parameters the model bench writes

module copixeltanh(vdd, vss, iin, iout, iref, trim4, trim3, trim2, trim1, trim0, en, cmp);
    inout vdd, vss, iin, iout, iref, trim4, trim3, trim2, trim1, trim0, en, cmp;
    electrical vdd, vss, iin, iout, iref, trim4, trim3, trim2, trim1, trim0, en, cmp;

    branch (iin, vss) input_port;
    branch (iref, vss) reference;
    branch (vdd, iout) output_port;

    // pins
    parameter real input_level = 1.12 from (0:inf);
    parameter real reference_level = 0.78 from (0:inf);
    parameter real logic_width = 0.02 from (0:inf);
    parameter real output_compliance = 0.2 from (0:inf);

    // master current of the trim dac, raw bias scaled by bias_scale
    parameter real bias_scale = 1.0 from (0:inf);
    parameter real master_fixed = 7.449e-07 from (0:inf);
    parameter real master_bit4 = 2.548e-07 from [0:inf);
    parameter real master_bit3 = 1.276e-07 from [0:inf);
    parameter real master_bit2 = 6.392e-08 from [0:inf);
    parameter real master_bit1 = 3.194e-08 from [0:inf);
    parameter real master_bit0 = 1.598e-08 from [0:inf);

    // trim comparator: asks for more current while iref exceeds cmp_ratio masters
    parameter real cmp_ratio = 3.971 from (0:inf);
    parameter real cmp_width = 1e-9 from (0:inf);

    // pieces in units of 2 ua at a master of 1 ua, u = x - centre
    parameter real unit = 2e-6 from (0:inf);
    parameter real standing = 1.5;
    parameter real centre0 = -1.85;
    parameter real a0 = 0.08485;
    parameter real b0 = 0.1166;
    parameter real c0 = -0.9522;
    parameter real centre1 = -0.6;
    parameter real a1 = 0.3153;
    parameter real b1 = 0.6924;
    parameter real c1 = -0.5341;
    parameter real centre2 = 0.6;
    parameter real a2 = -0.3083;
    parameter real b2 = 0.6927;
    parameter real c2 = 0.5289;
    parameter real centre3 = 1.85;
    parameter real a3 = -0.08515;
    parameter real b3 = 0.1202;
    parameter real c3 = 0.947;

    // comparators: breakpoint and 10 to 90% handover width, in x at a master of 1 ua
    parameter real break_low = -1.203;
    parameter real break_mid = -0.001017;
    parameter real break_high = 1.199;
    parameter real width_low = 0.01136 from (0:inf);
    parameter real width_mid = 0.01249 from (0:inf);
    parameter real width_high = 0.01379 from (0:inf);

    // output mirror
    parameter real mirror_gain = 1.002 from (0:inf);

    real supply, code4, code3, code2, code1, code0, enabled, master, scale, x;
    real u0, u1, u2, u3, p0, p1, p2, p3, h_low, h_mid, h_high, share0, share1, share2, share3, current;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    // logistic handover whose 10 to 90% span is width
    analog function real handover;
        input x, point, width;
        real x, point, width;
        handover = 0.5 * (1 + tanh(ln(9) * (x - point) / width));
    endfunction

    analog begin
        supply = V(vdd, vss);

        // trim code on pins
        code4 = level(V(trim4, vss), supply / 2, logic_width);
        code3 = level(V(trim3, vss), supply / 2, logic_width);
        code2 = level(V(trim2, vss), supply / 2, logic_width);
        code1 = level(V(trim1, vss), supply / 2, logic_width);
        code0 = level(V(trim0, vss), supply / 2, logic_width);
        enabled = level(V(en, vss), supply / 2, logic_width);
        master = bias_scale * (master_fixed + master_bit4 * code4 + master_bit3 * code3
            + master_bit2 * code2 + master_bit1 * code1 + master_bit0 * code0);
        scale = master / 1e-6;

        // input held at the diode level; x against the master
        V(input_port) <+ input_level;
        x = I(input_port) / (unit * scale);

        // pieces
        u0 = x - centre0;
        u1 = x - centre1;
        u2 = x - centre2;
        u3 = x - centre3;
        p0 = a0 * u0 * u0 + b0 * u0 + c0;
        p1 = a1 * u1 * u1 + b1 * u1 + c1;
        p2 = a2 * u2 * u2 + b2 * u2 + c2;
        p3 = a3 * u3 * u3 + b3 * u3 + c3;

        // steering tree: the middle comparator picks the side, the outer ones inner or outer
        h_low = handover(x, break_low, width_low);
        h_mid = handover(x, break_mid, width_mid);
        h_high = handover(x, break_high, width_high);
        share0 = (1 - h_low) * (1 - h_mid);
        share1 = h_low * (1 - h_mid);
        share2 = h_mid * (1 - h_high);
        share3 = h_mid * h_high;

        // output mirror, sourcing from vdd while it has its compliance
        current = mirror_gain * unit * scale * (standing + share0 * p0 + share1 * p1 + share2 * p2 + share3 * p3);
        I(output_port) <+ current * level(V(output_port), output_compliance, output_compliance / 4);

        // trim comparator output, low while disabled
        V(reference) <+ reference_level;
        V(cmp, vss) <+ supply * enabled * level(I(reference), cmp_ratio * master, cmp_width);
    end
endmodule
