// Behavioural model of the KHN gm-C biquad macro, pin for pin with khn_biquad.
`include "disciplines.vams"
`include "constants.vams"

module khn_biquad(inp, inn, hpp, hpn, bpp, bpn, lpp, lpn,
                  f7, f6, f5, f4, f3, f2, f1, f0, q7, q6, q5, q4, q3, q2, q1, q0,
                  pd, iref, vcm, vdd, vss);
    inout inp, inn, hpp, hpn, bpp, bpn, lpp, lpn;
    inout f7, f6, f5, f4, f3, f2, f1, f0, q7, q6, q5, q4, q3, q2, q1, q0;
    inout pd, iref, vcm, vdd, vss;
    electrical inp, inn, hpp, hpn, bpp, bpn, lpp, lpn;
    electrical f7, f6, f5, f4, f3, f2, f1, f0, q7, q6, q5, q4, q3, q2, q1, q0;
    electrical pd, iref, vcm, vdd, vss;

    // MIM plates behind the lead resistors
    electrical mbpp, mbpn, mlpp, mlpn;
    // all-pass and pole states of Gm1 to Gm5
    electrical x1, x2, x3, x4, x5;
    electrical y1, y2, y3, y4, y5;

    // TRANSCONDUCTOR
    parameter real gu = 97e-6 from (0:inf);       // full-scale transconductance, S
    parameter real vlin = 0.3 from (0:inf);       // tanh input range, differential V
    parameter real rout = 10e6 from (0:inf);      // output resistance per side
    parameter real cout = 0.0 from [0:inf);       // output capacitance per side
    parameter real cin = 0.0 from [0:inf);        // input capacitance per side
    parameter real tau = 0.0 from [0:inf);        // excess phase as a delay, s
    parameter real taup = 0.0 from [0:inf);       // pole of gm's fall in magnitude, s
    parameter integer code_fixed = 128 from [0:255];   // Gm1 and Gm2
`include "alpha_params.vams"

    // PASSIVES
    parameter real rsum = 41e3 from (0:inf);      // floating summing resistor
    parameter real rlead = 6.3e3 from (0:inf);    // in series with each MIM
    parameter real cint = 3e-12 from (0:inf);     // integrating MIM per side
    parameter real chp = 0.0 from [0:inf);        // wiring and resistor parasitics per side
    parameter real cbp = 0.0 from [0:inf);
    parameter real clp = 0.0 from [0:inf);

    // BIAS AND SUPPLY
    parameter real vcm_ratio = 0.36 from (0:1);
    parameter real rvcm = 120e3 from (0:inf);     // VCM divider tap
    parameter real gcm = 100e-6 from (0:inf);     // common-mode loop of each output pair
    parameter real riref = 60e3 from (0:inf);     // IREF pin in operation
    parameter real idd = 0.0 from [0:inf);        // supply current in operation
    parameter real ipd = 0.0 from [0:inf);        // supply current in power-down
    parameter real gleak = 1e-9 from (0:inf);     // outputs drift to VDD in power-down

    integer code, nf, nq;
    real alpha, alpha_f, alpha_q, alpha_fixed;
    real half, on, ifs;
    real vin, vhp, vbp, vlp;
    real u1, u2, u3, u4, u5;
    real i1, i2, i3, i4, i5;

    analog begin
        // CODE WORDS
        half = V(vdd, vss) / 2;
        nf = 128 * (V(f7, vss) > half) + 64 * (V(f6, vss) > half) + 32 * (V(f5, vss) > half)
           + 16 * (V(f4, vss) > half) + 8 * (V(f3, vss) > half) + 4 * (V(f2, vss) > half)
           + 2 * (V(f1, vss) > half) + (V(f0, vss) > half);
        nq = 128 * (V(q7, vss) > half) + 64 * (V(q6, vss) > half) + 32 * (V(q5, vss) > half)
           + 16 * (V(q4, vss) > half) + 8 * (V(q3, vss) > half) + 4 * (V(q2, vss) > half)
           + 2 * (V(q1, vss) > half) + (V(q0, vss) > half);

        code = nf;
`include "alpha_case.vams"
        alpha_f = alpha;
        code = nq;
`include "alpha_case.vams"
        alpha_q = alpha;
        code = code_fixed;
`include "alpha_case.vams"
        alpha_fixed = alpha;

        // POWER-DOWN
        on = 0.5 * (1 - tanh((V(pd, vss) - half) / 0.05));

        // INPUT STAGES
        // Each drive u passes a first-order all-pass, 2*x - u with x lagging u by tau/2, which
        // delays it by about tau and leaves its magnitude alone, then a first-order pole y of
        // taup, which gives gm's fall in magnitude. A pole alone that gave all the excess phase
        // cut the loop gain near 5 MHz and put the top codes 4 to 8 % low.
        vin = V(inp, inn);
        vhp = V(hpp, hpn);
        vbp = V(bpp, bpn);
        vlp = V(lpp, lpn);
        u1 = vlin * tanh(vin / vlin);
        u2 = -vlin * tanh(vlp / vlin);
        u3 = -vlin * tanh(vbp / vlin);
        u4 = vlin * tanh(vhp / vlin);
        u5 = vlin * tanh(vbp / vlin);
        I(x1) <+ V(x1) - u1 + tau / 2 * ddt(V(x1));
        I(x2) <+ V(x2) - u2 + tau / 2 * ddt(V(x2));
        I(x3) <+ V(x3) - u3 + tau / 2 * ddt(V(x3));
        I(x4) <+ V(x4) - u4 + tau / 2 * ddt(V(x4));
        I(x5) <+ V(x5) - u5 + tau / 2 * ddt(V(x5));
        I(y1) <+ V(y1) - (2 * V(x1) - u1) + taup * ddt(V(y1));
        I(y2) <+ V(y2) - (2 * V(x2) - u2) + taup * ddt(V(y2));
        I(y3) <+ V(y3) - (2 * V(x3) - u3) + taup * ddt(V(y3));
        I(y4) <+ V(y4) - (2 * V(x4) - u4) + taup * ddt(V(y4));
        I(y5) <+ V(y5) - (2 * V(x5) - u5) + taup * ddt(V(y5));

        // OUTPUT CURRENTS
        // Gm1 input, Gm2 low-pass feedback and Gm3 damping sum on HP; Gm4 and Gm5 integrate.
        // Gm2 and Gm3 have their inputs crossed, so their drives are negative.
        ifs = on * gu;
        i1 = ifs * alpha_fixed * V(y1);
        i2 = ifs * alpha_fixed * V(y2);
        i3 = ifs * alpha_q * V(y3);
        i4 = ifs * alpha_f * V(y4);
        i5 = ifs * alpha_f * V(y5);
        I(hpp, hpn) <+ -(i1 + i2 + i3) / 2;
        I(bpp, bpn) <+ -i4 / 2;
        I(lpp, lpn) <+ -i5 / 2;

        // Output conductance, g = 1/rout per side for a differential signal
        I(hpp, hpn) <+ 3 * V(hpp, hpn) / (2 * rout);
        I(bpp, bpn) <+ V(bpp, bpn) / (2 * rout);
        I(lpp, lpn) <+ V(lpp, lpn) / (2 * rout);

        // NODES
        I(hpp, hpn) <+ V(hpp, hpn) / rsum;
        I(hpp, vss) <+ (chp + 3 * cout + cin) * ddt(V(hpp, vss));
        I(hpn, vss) <+ (chp + 3 * cout + cin) * ddt(V(hpn, vss));

        I(bpp, mbpp) <+ V(bpp, mbpp) / rlead;
        I(bpn, mbpn) <+ V(bpn, mbpn) / rlead;
        I(mbpp, vss) <+ cint * ddt(V(mbpp, vss));
        I(mbpn, vss) <+ cint * ddt(V(mbpn, vss));
        I(bpp, vss) <+ (cbp + cout + 2 * cin) * ddt(V(bpp, vss));
        I(bpn, vss) <+ (cbp + cout + 2 * cin) * ddt(V(bpn, vss));

        I(lpp, mlpp) <+ V(lpp, mlpp) / rlead;
        I(lpn, mlpn) <+ V(lpn, mlpn) / rlead;
        I(mlpp, vss) <+ cint * ddt(V(mlpp, vss));
        I(mlpn, vss) <+ cint * ddt(V(mlpn, vss));
        I(lpp, vss) <+ (clp + cout + cin) * ddt(V(lpp, vss));
        I(lpn, vss) <+ (clp + cout + cin) * ddt(V(lpn, vss));

        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));

        // COMMON MODE
        // Each pair is held at VCM in operation and drifts to VDD in power-down.
        I(hpp, vss) <+ on * gcm * ((V(hpp, vss) + V(hpn, vss)) / 2 - V(vcm, vss));
        I(hpn, vss) <+ on * gcm * ((V(hpp, vss) + V(hpn, vss)) / 2 - V(vcm, vss));
        I(bpp, vss) <+ on * gcm * ((V(bpp, vss) + V(bpn, vss)) / 2 - V(vcm, vss));
        I(bpn, vss) <+ on * gcm * ((V(bpp, vss) + V(bpn, vss)) / 2 - V(vcm, vss));
        I(lpp, vss) <+ on * gcm * ((V(lpp, vss) + V(lpn, vss)) / 2 - V(vcm, vss));
        I(lpn, vss) <+ on * gcm * ((V(lpp, vss) + V(lpn, vss)) / 2 - V(vcm, vss));
        I(hpp, vdd) <+ gleak * V(hpp, vdd);
        I(hpn, vdd) <+ gleak * V(hpn, vdd);
        I(bpp, vdd) <+ gleak * V(bpp, vdd);
        I(bpn, vdd) <+ gleak * V(bpn, vdd);
        I(lpp, vdd) <+ gleak * V(lpp, vdd);
        I(lpn, vdd) <+ gleak * V(lpn, vdd);

        // BIAS AND SUPPLY
        // In power-down the VCM string opens and its tap is clamped, and IREF is shorted to VSS.
        I(vcm, vss) <+ on * (V(vcm, vss) - vcm_ratio * V(vdd, vss)) / rvcm + (1 - on) * V(vcm, vss) / 1e3;
        I(iref, vss) <+ V(iref, vss) * (on / riref + (1 - on) / 100);
        I(vdd, vss) <+ on * idd + (1 - on) * ipd;
    end
endmodule
