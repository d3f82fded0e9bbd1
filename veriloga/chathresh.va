`include "constants.vams"
`include "disciplines.vams"

// Threshold DAC of chathresh: vth = I_U R_L (code + 8 + errors), delayed and settled, and the trip point of the comparator's fine code.

`define ON(pin) (0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vddd, vss)) / vlogic)))

module chathresh(vddd, vss, vref, vth,
    t62, t61, t60, t59, t58, t57, t56, t55, t54,
    t53, t52, t51, t50, t49, t48, t47, t46, t45,
    t44, t43, t42, t41, t40, t39, t38, t37, t36,
    t35, t34, t33, t32, t31, t30, t29, t28, t27,
    t26, t25, t24, t23, t22, t21, t20, t19, t18,
    t17, t16, t15, t14, t13, t12, t11, t10, t9,
    t8, t7, t6, t5, t4, t3, t2, t1, t0,
    b3, b2, b1, b0,
    f3, f2, f1, f0, trip);

    inout vddd, vss, vref, vth;
    input t62, t61, t60, t59, t58, t57, t56, t55, t54, t53, t52, t51, t50, t49, t48, t47, t46, t45, t44, t43, t42,
        t41, t40, t39, t38, t37, t36, t35, t34, t33, t32, t31, t30, t29, t28, t27, t26, t25, t24, t23, t22, t21,
        t20, t19, t18, t17, t16, t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, t0;
    input b3, b2, b1, b0;
    input f3, f2, f1, f0;
    output trip;
    electrical vddd, vss, vref, vth, trip;
    electrical t62, t61, t60, t59, t58, t57, t56, t55, t54, t53, t52, t51, t50, t49, t48, t47, t46, t45, t44, t43, t42,
        t41, t40, t39, t38, t37, t36, t35, t34, t33, t32, t31, t30, t29, t28, t27, t26, t25, t24, t23, t22, t21,
        t20, t19, t18, t17, t16, t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, t0;
    electrical b3, b2, b1, b0;
    electrical f3, f2, f1, f0;
    electrical delay1, delay2, delay3, delayed, recent, ring_low, ring;

    // TRANSFER
    parameter real r_l = 4e3 from (0:inf);        // load, 4 rppd units
    parameter real r_b = 48e3 from (0:inf);       // bias resistor, 12 rppd units
    parameter real units_ref = 64 from (0:inf);   // master of 64 array units
    parameter real offset_codes = 8;              // keep-alive segment on s
    parameter real vlogic = 0.02 from (0:inf);    // width of the input threshold

    // ERRORS IN LSB
    // e_zero at code 0; e<i> of MSB segment t<i>; w<n>_low and w<n>_high of
    // binary segment b<n> above codes 0 and 1008
    parameter real e_zero = 0.0;
    parameter real e0 = 0.0, e1 = 0.0, e2 = 0.0, e3 = 0.0, e4 = 0.0, e5 = 0.0, e6 = 0.0;
    parameter real e7 = 0.0, e8 = 0.0, e9 = 0.0, e10 = 0.0, e11 = 0.0, e12 = 0.0, e13 = 0.0;
    parameter real e14 = 0.0, e15 = 0.0, e16 = 0.0, e17 = 0.0, e18 = 0.0, e19 = 0.0, e20 = 0.0;
    parameter real e21 = 0.0, e22 = 0.0, e23 = 0.0, e24 = 0.0, e25 = 0.0, e26 = 0.0, e27 = 0.0;
    parameter real e28 = 0.0, e29 = 0.0, e30 = 0.0, e31 = 0.0, e32 = 0.0, e33 = 0.0, e34 = 0.0;
    parameter real e35 = 0.0, e36 = 0.0, e37 = 0.0, e38 = 0.0, e39 = 0.0, e40 = 0.0, e41 = 0.0;
    parameter real e42 = 0.0, e43 = 0.0, e44 = 0.0, e45 = 0.0, e46 = 0.0, e47 = 0.0, e48 = 0.0;
    parameter real e49 = 0.0, e50 = 0.0, e51 = 0.0, e52 = 0.0, e53 = 0.0, e54 = 0.0, e55 = 0.0;
    parameter real e56 = 0.0, e57 = 0.0, e58 = 0.0, e59 = 0.0, e60 = 0.0, e61 = 0.0, e62 = 0.0;
    parameter real w0_low = 0.0, w1_low = 0.0, w2_low = 0.0, w3_low = 0.0;
    parameter real w0_high = 0.0, w1_high = 0.0, w2_high = 0.0, w3_high = 0.0;

    // SETTLING
    parameter real delay = 0.0 from [0:inf);       // dead time, as four equal poles
    parameter real c_out = 0.0 from [0:inf);       // own capacitance on vth, beside R_L

    // SLOW PART OF THE STEP
    // A band-pass of centre 1 / tail_period and quality tail_q adds tail times
    // its step response, with its own values after a step up and a step down.
    parameter real tail_up = 0.0, tail_down = 0.0;
    parameter real tail_period_up = 1e-9 from (0:inf), tail_period_down = 1e-9 from (0:inf);
    parameter real tail_q_up = 0.5 from (0:inf), tail_q_down = 0.5 from (0:inf);
    parameter real t_direction = 50e-9 from (0:inf);   // memory of the last step's direction
    parameter real vdirection = 1e-3 from (0:inf);

    // FINE CODE
    // s<k> is the step in LSB from fine code k - 1 to k, as measured at sig
    parameter real s1 = 1.0, s2 = 1.0, s3 = 1.0, s4 = 1.0, s5 = 1.0, s6 = 1.0, s7 = 1.0, s8 = 1.0;
    parameter real s9 = 1.0, s10 = 1.0, s11 = 1.0, s12 = 1.0, s13 = 1.0, s14 = 1.0, s15 = 1.0;

    real lsb, segments, share, codes, target, rising, tail, period, quality, fine, shift;

    analog begin
        lsb = V(vref, vss) * r_l / (units_ref * r_b);

        // thermometer segments with their own errors
        segments = `ON(t0) + `ON(t1) + `ON(t2) + `ON(t3) + `ON(t4) + `ON(t5)
            + `ON(t6) + `ON(t7) + `ON(t8) + `ON(t9) + `ON(t10) + `ON(t11)
            + `ON(t12) + `ON(t13) + `ON(t14) + `ON(t15) + `ON(t16) + `ON(t17)
            + `ON(t18) + `ON(t19) + `ON(t20) + `ON(t21) + `ON(t22) + `ON(t23)
            + `ON(t24) + `ON(t25) + `ON(t26) + `ON(t27) + `ON(t28) + `ON(t29)
            + `ON(t30) + `ON(t31) + `ON(t32) + `ON(t33) + `ON(t34) + `ON(t35)
            + `ON(t36) + `ON(t37) + `ON(t38) + `ON(t39) + `ON(t40) + `ON(t41)
            + `ON(t42) + `ON(t43) + `ON(t44) + `ON(t45) + `ON(t46) + `ON(t47)
            + `ON(t48) + `ON(t49) + `ON(t50) + `ON(t51) + `ON(t52) + `ON(t53)
            + `ON(t54) + `ON(t55) + `ON(t56) + `ON(t57) + `ON(t58) + `ON(t59)
            + `ON(t60) + `ON(t61) + `ON(t62);
        codes = offset_codes + e_zero + 16.0 * segments
            + e0 * `ON(t0) + e1 * `ON(t1) + e2 * `ON(t2) + e3 * `ON(t3)
            + e4 * `ON(t4) + e5 * `ON(t5) + e6 * `ON(t6) + e7 * `ON(t7)
            + e8 * `ON(t8) + e9 * `ON(t9) + e10 * `ON(t10) + e11 * `ON(t11)
            + e12 * `ON(t12) + e13 * `ON(t13) + e14 * `ON(t14) + e15 * `ON(t15)
            + e16 * `ON(t16) + e17 * `ON(t17) + e18 * `ON(t18) + e19 * `ON(t19)
            + e20 * `ON(t20) + e21 * `ON(t21) + e22 * `ON(t22) + e23 * `ON(t23)
            + e24 * `ON(t24) + e25 * `ON(t25) + e26 * `ON(t26) + e27 * `ON(t27)
            + e28 * `ON(t28) + e29 * `ON(t29) + e30 * `ON(t30) + e31 * `ON(t31)
            + e32 * `ON(t32) + e33 * `ON(t33) + e34 * `ON(t34) + e35 * `ON(t35)
            + e36 * `ON(t36) + e37 * `ON(t37) + e38 * `ON(t38) + e39 * `ON(t39)
            + e40 * `ON(t40) + e41 * `ON(t41) + e42 * `ON(t42) + e43 * `ON(t43)
            + e44 * `ON(t44) + e45 * `ON(t45) + e46 * `ON(t46) + e47 * `ON(t47)
            + e48 * `ON(t48) + e49 * `ON(t49) + e50 * `ON(t50) + e51 * `ON(t51)
            + e52 * `ON(t52) + e53 * `ON(t53) + e54 * `ON(t54) + e55 * `ON(t55)
            + e56 * `ON(t56) + e57 * `ON(t57) + e58 * `ON(t58) + e59 * `ON(t59)
            + e60 * `ON(t60) + e61 * `ON(t61) + e62 * `ON(t62);

        // binary segments, their weights drifting linearly with the segment count
        share = segments / 63.0;
        codes = codes + `ON(b0) * (1.0 + (1.0 - share) * w0_low + share * w0_high);
        codes = codes + `ON(b1) * (2.0 + (1.0 - share) * w1_low + share * w1_high);
        codes = codes + `ON(b2) * (4.0 + (1.0 - share) * w2_low + share * w2_high);
        codes = codes + `ON(b3) * (8.0 + (1.0 - share) * w3_low + share * w3_high);
        target = lsb * codes;

        // dead time, then the target current into R_L and the load
        I(delay1, vss) <+ V(delay1, vss) - target + 0.25 * delay * ddt(V(delay1, vss));
        I(delay2, vss) <+ V(delay2, vss) - V(delay1, vss) + 0.25 * delay * ddt(V(delay2, vss));
        I(delay3, vss) <+ V(delay3, vss) - V(delay2, vss) + 0.25 * delay * ddt(V(delay3, vss));
        I(delayed, vss) <+ V(delayed, vss) - V(delay3, vss) + 0.25 * delay * ddt(V(delayed, vss));

        // The direction comes from a lagging copy of the step, which never
        // overshoots, so it holds while the ring swings both ways.
        I(recent, vss) <+ V(recent, vss) - V(delayed, vss) + t_direction * ddt(V(recent, vss));
        rising = 0.5 * (1.0 + tanh((V(delayed, vss) - V(recent, vss)) / vdirection));
        tail = rising * tail_up + (1.0 - rising) * tail_down;
        period = rising * tail_period_up + (1.0 - rising) * tail_period_down;
        quality = rising * tail_q_up + (1.0 - rising) * tail_q_down;
        I(ring, vss) <+ V(ring, vss) - period * ddt(V(ring_low, vss));
        I(ring_low, vss) <+ V(ring_low, vss) + V(ring, vss) / quality + period * ddt(V(ring, vss)) - V(delayed, vss);

        I(vth, vss) <+ (V(vth, vss) - V(delayed, vss) - tail * V(ring, vss)) / r_l + c_out * ddt(V(vth, vss));

        // trip point at sig: vth moved by the steps above fine code 8 or below it
        fine = 8.0 * `ON(f3) + 4.0 * `ON(f2) + 2.0 * `ON(f1) + `ON(f0);
        shift = s1 * (min(max(fine, 0.0), 1.0) - 1.0) + s2 * (min(max(fine - 1.0, 0.0), 1.0) - 1.0)
            + s3 * (min(max(fine - 2.0, 0.0), 1.0) - 1.0) + s4 * (min(max(fine - 3.0, 0.0), 1.0) - 1.0)
            + s5 * (min(max(fine - 4.0, 0.0), 1.0) - 1.0) + s6 * (min(max(fine - 5.0, 0.0), 1.0) - 1.0)
            + s7 * (min(max(fine - 6.0, 0.0), 1.0) - 1.0) + s8 * (min(max(fine - 7.0, 0.0), 1.0) - 1.0)
            + s9 * min(max(fine - 8.0, 0.0), 1.0) + s10 * min(max(fine - 9.0, 0.0), 1.0)
            + s11 * min(max(fine - 10.0, 0.0), 1.0) + s12 * min(max(fine - 11.0, 0.0), 1.0)
            + s13 * min(max(fine - 12.0, 0.0), 1.0) + s14 * min(max(fine - 13.0, 0.0), 1.0)
            + s15 * min(max(fine - 14.0, 0.0), 1.0);
        V(trip, vss) <+ V(vth, vss) + lsb * shift;
    end

endmodule
