`include "disciplines.vams"
`include "constants.vams"

module pima(inp, inm, vcm, vmid, outp, outm, d5, d4, d3, d2, d1, d0);
    inout inp, inm, vcm, vmid, outp, outm;
    input d5, d4, d3, d2, d1, d0;
    electrical inp, inm, vcm, vmid, outp, outm, d5, d4, d3, d2, d1, d0;

    // states of the x current responses, 1 V per uA
    electrical wa, va1, va2, wb, vb1, vb2;

    // mode: 0 voltage, 1 current
    parameter integer current_mode = 0 from [0:1];

    // r_x with the core's second and third order terms, the conveyors' y-to-x gains and x offset
    parameter real rx = 400e3 from (0:inf);
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;
    parameter real alpha_a = 1.0;
    parameter real alpha_b = 1.0;
    parameter real vx0 = 0.0;

    // x-to-z current gains, current out of the z pin per current out of x
    parameter real k_pa = 1.0;
    parameter real k_m1a = -1.0;
    parameter real k_pb = 1.0;
    parameter real k_m1b = -1.0;

    // z current per volt at x, at constant x current
    parameter real g_pa = 0.0;
    parameter real g_m1a = 0.0;
    parameter real g_pb = 0.0;
    parameter real g_m1b = 0.0;

    // output currents at zero x current, with y at vcm
    parameter real iop0 = 0.0;
    parameter real iom0 = 0.0;

    // x node seen from the input pin in current mode, the current returns to ground
    parameter real rin = 100.0 from (0:inf);

    // outputs
    parameter real ro_p = 1e9 from (0:inf);
    parameter real ro_m = 1e9 from (0:inf);
    parameter real co = 0.0 from [0:inf);

    // x to z response (1 + b1 s)/(1 + a1 s + a2 s^2 + a3 s^3), one set for each mode
    parameter real b1_v = 0.0;
    parameter real a1_v = 0.0 from [0:inf);
    parameter real a2_v = 0.0 from [0:inf);
    parameter real a3_v = 0.0 from [0:inf);
    parameter real b1_i = 0.0;
    parameter real a1_i = 0.0 from [0:inf);
    parameter real a2_i = 0.0 from [0:inf);
    parameter real a3_i = 0.0 from [0:inf);

    // trim dacs: a sinks code units from x of a, b the complement from x of b
    parameter real unit_a = 2.63e-9;
    parameter real unit_b = 2.63e-9;
    parameter real vth = 0.6;
    parameter real vwidth = 0.02 from (0:inf);

    localparam real tau = 1e-6;
    localparam real scale = 1e6;

    real bit5, bit4, bit3, bit2, bit1, bit0, code, ida, idb, vx, ir, ina, inb, ixa, ixb, dvxa, dvxb, ya, yb, bz, a1, a2, a3;

    analog begin
        // code from the six bit inputs
        // Each bit is held in its own variable: OpenVAF folded 2 * (0.5 + 0.5 * tanh(x))
        // written in one expression to tanh(x), which read code 0 as -1.
        bit5 = 0.5 * (1.0 + tanh((V(d5) - vth) / vwidth));
        bit4 = 0.5 * (1.0 + tanh((V(d4) - vth) / vwidth));
        bit3 = 0.5 * (1.0 + tanh((V(d3) - vth) / vwidth));
        bit2 = 0.5 * (1.0 + tanh((V(d2) - vth) / vwidth));
        bit1 = 0.5 * (1.0 + tanh((V(d1) - vth) / vwidth));
        bit0 = 0.5 * (1.0 + tanh((V(d0) - vth) / vwidth));
        code = 32.0 * bit5 + 16.0 * bit4 + 8.0 * bit3 + 4.0 * bit2 + 2.0 * bit1 + bit0;
        ida = unit_a * code;
        idb = unit_b * (63 - code);

        // x currents
        if (current_mode) begin
            ina = V(inp, vcm) / rin;
            inb = V(inm, vcm) / rin;
            I(inp) <+ ina;
            I(inm) <+ inb;
            ixa = ida - ina;
            ixb = idb - inb;
            dvxa = V(inp, vcm);
            dvxb = V(inm, vcm);
            bz = b1_i;
            a1 = a1_i;
            a2 = a2_i;
            a3 = a3_i;
        end else begin
            vx = alpha_a * V(inp, vcm) - alpha_b * V(inm, vcm) + vx0;
            ir = (vx + c2 * vx * vx + c3 * vx * vx * vx) / rx;
            ixa = ida + ir;
            ixb = idb - ir;
            dvxa = alpha_a * V(inp, vcm);
            dvxb = alpha_b * V(inm, vcm);
            bz = b1_v;
            a1 = a1_v;
            a2 = a2_v;
            a3 = a3_v;
        end

        // x to z response of each conveyor, states w, tau w' and tau^2 w''
        I(va1) <+ V(va1) - tau * ddt(V(wa));
        I(va2) <+ V(va2) - tau * ddt(V(va1));
        I(wa) <+ V(wa) + (a1 / tau) * V(va1) + (a2 / (tau * tau)) * V(va2)
                 + (a3 / (tau * tau)) * ddt(V(va2)) - scale * ixa;
        I(vb1) <+ V(vb1) - tau * ddt(V(wb));
        I(vb2) <+ V(vb2) - tau * ddt(V(vb1));
        I(wb) <+ V(wb) + (a1 / tau) * V(vb1) + (a2 / (tau * tau)) * V(vb2)
                 + (a3 / (tau * tau)) * ddt(V(vb2)) - scale * ixb;
        ya = (V(wa) + (bz / tau) * V(va1)) / scale;
        yb = (V(wb) + (bz / tau) * V(vb1)) / scale;

        // outp sums zp of a and zm1 of b, outm zp of b and zm1 of a
        I(outp, vmid) <+ -(k_pa * ya + g_pa * dvxa + k_m1b * yb + g_m1b * dvxb + iop0);
        I(outm, vmid) <+ -(k_pb * yb + g_pb * dvxb + k_m1a * ya + g_m1a * dvxa + iom0);
        I(outp, vmid) <+ V(outp, vmid) / ro_p + co * ddt(V(outp, vmid));
        I(outm, vmid) <+ V(outm, vmid) / ro_m + co * ddt(V(outm, vmid));
    end
endmodule
