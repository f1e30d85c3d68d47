// pace_bridge behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Smooth ramp max(z, 0) with a knee of width k, safe from overflow
`define soft_ramp(z, k) (max((z), 0.0) + (k) * ln(1.0 + exp(-abs(z) / (k))))

// Smooth limit of x to [low, high]
`define soft_clamp(x, low, high, k) ((x) - `soft_ramp((x) - (high), k) + `soft_ramp((low) - (x), k))

module pace_bridge_model(vdd, vss, inp, inn, ref, en, out);
    inout vdd, vss, inp, inn, ref, en, out;
    electrical vdd, vss, inp, inn, ref, en, out;
    electrical pole_a, outp, pole_b, outn, pole_d, drive;

    // Each parameter is measured by scripts/model.tcl from the block testbench
    // benches/model_blocks.sp, at the same corner, common mode and mismatch sample.

    // input amplifier A: opamp_in on the inp side, with its real load
    parameter real a0_a = 5000 from (0:inf);      // DC gain, 1 / Re(1/A) at 50 Hz, differential test, out over pins
    parameter real fp1_a = 100 from (0:inf);      // dominant pole, from Im(1/A) at 50 Hz
    parameter real fp2_a = 1e6 from (0:inf);      // second pole, from the phase at the unity-gain frequency
    parameter real vos_a = 0;                     // input error at rest, out/A0 - (v+ - v-) from the operating point
    parameter real cm_a = 0;                      // Re((out/A - (v+ - v-)) / v+) at 50 Hz, common-mode test
    parameter real cmq_a = 0;                     // its quadrature part at 50 Hz
    parameter real cm2_a = 0;                     // its curvature per volt squared, DC sweep of the common mode
    parameter real nl2_a = 0;                     // input error against its differential output shift, square term, DC sweep
    parameter real nl3_a = 0;                     // the same, cube term
    parameter real out0_a = 1.0;                  // output at rest, operating point

    // input amplifier B: opamp_in on the inn side
    parameter real a0_b = 5000 from (0:inf);
    parameter real fp1_b = 100 from (0:inf);
    parameter real fp2_b = 1e6 from (0:inf);
    parameter real vos_b = 0;
    parameter real cm_b = 0;
    parameter real cmq_b = 0;
    parameter real cm2_b = 0;
    parameter real nl2_b = 0;
    parameter real nl3_b = 0;
    parameter real out0_b = 1.0;

    // gain network: Rf over Rg on each side, so G1 = 1 + rf_a + rf_b
    parameter real rf_a = 4.5 from (0:inf);       // (v(outp) - v(fbp)) / (v(fbp) - v(fbn)), gain_net at DC
    parameter real rf_b = 4.5 from (0:inf);       // (v(fbn) - v(outn)) / (v(fbp) - v(fbn))

    // difference stage: resistor ratios R2/R1 and R4/R3 and opamp_out
    parameter real r21 = 10 from (0:inf);         // h/(1 - h), v(nn) = h v(inn) + k v(out), both tests at 50 Hz solved for h and k
    parameter real h21q = 0;                      // Im(h), from the array's capacitance
    parameter real k21q = 0;                      // Im(k), with Re(k) taken as 1 - Re(h)
    parameter real r43 = 10 from (0:inf);         // h/(1 - h), h = Re((v(np) - v(ref)) / (v(inp) - v(ref))) at 50 Hz, common-mode test
    parameter real h43q = 0;                      // Im(h)
    parameter real a0_d = 1e5 from (0:inf);       // opamp_out DC gain, differential test, out over np - nn
    parameter real fp1_d = 10 from (0:inf);
    parameter real fp2_d = 1e6 from (0:inf);
    parameter real vos_d = 0;
    parameter real cm_d = 0;                      // as cm_a, over np and nn
    parameter real cmq_d = 0;
    parameter real cm2_d = 0;
    parameter real nl2_d = 0;
    parameter real nl3_d = 0;
    parameter real np0 = 1.0;                     // np at rest, operating point
    parameter real out0_d = 1.5;                  // out at rest

    // output swing into 10 pF and 1 Mohm, and supply
    parameter real vol = 0.1;                     // lowest out, large-signal DC sweep of the difference stage
    parameter real voh = 3.2;                     // highest out
    parameter real knee = 0.01 from (0:inf);      // width of the swing limit's knees
    parameter real leak = 1e-4 from [0:1);        // slope of the swing limit beyond its knees
    parameter real vcm0 = 1.0;                    // common mode at which the parameters were measured
    parameter real idd = 21e-6 from [0:inf);      // supply current, operating point of the block testbench

    real w50, enabled, g1, fbp, fbn, shift_a, shift_b, shift_d, error_a, error_b, error_d, tap_p, tap_n, swing;

    analog begin
        w50 = 2 * `M_PI * 50;
        // en as a ramp from 30 % to 70 % of the supply
        enabled = `soft_clamp((V(en, vss) - 0.3 * V(vdd, vss)) / (0.4 * V(vdd, vss) + 1e-3), 0.0, 1.0, knee);

        // gain network as its two ratios
        g1 = 1 + rf_a + rf_b;
        fbp = V(outp, vss) - rf_a / g1 * V(outp, outn);
        fbn = V(outn, vss) + rf_b / g1 * V(outp, outn);

        // Limit the output shifts that the nonlinear terms see. Newton steps can
        // otherwise take the cube far outside the measured range and stall.
        // The nonlinear terms follow the differential half of each output's shift,
        // because they are measured with the common mode held.
        shift_a = `soft_clamp(0.5 * (V(outp, outn) - out0_a + out0_b), -2.0, 2.0, knee);
        shift_b = -shift_a;
        shift_d = `soft_clamp(V(out, vss) - out0_d, -2.0, 2.0, knee);

        // input errors: offset, own common mode, output nonlinearity
        error_a = vos_a + cm_a * (V(inp, vss) - vcm0) + cm2_a * pow(V(inp, vss) - vcm0, 2) + cmq_a / w50 * ddt(V(inp, vss))
            + nl2_a * shift_a * shift_a + nl3_a * shift_a * shift_a * shift_a;
        error_b = vos_b + cm_b * (V(inn, vss) - vcm0) + cm2_b * pow(V(inn, vss) - vcm0, 2) + cmq_b / w50 * ddt(V(inn, vss))
            + nl2_b * shift_b * shift_b + nl3_b * shift_b * shift_b * shift_b;

        // input amplifier A, two poles
        I(pole_a) <+ V(pole_a) - a0_a * (V(inp, vss) - fbp + error_a) + ddt(V(pole_a)) / (2 * `M_PI * fp1_a);
        I(outp) <+ V(outp) - V(pole_a) - V(vss) + ddt(V(outp)) / (2 * `M_PI * fp2_a);

        // input amplifier B, two poles
        I(pole_b) <+ V(pole_b) - a0_b * (V(inn, vss) - fbn + error_b) + ddt(V(pole_b)) / (2 * `M_PI * fp1_b);
        I(outn) <+ V(outn) - V(pole_b) - V(vss) + ddt(V(outn)) / (2 * `M_PI * fp2_b);

        // Give the dividers' quadrature parts as derivatives of their inputs. Within the
        // divider's own equation they would form a right-half-plane pole in transient.
        tap_p = V(ref, vss) + r43 / (1 + r43) * V(outp, ref) + h43q / w50 * ddt(V(outp, ref));
        tap_n = V(out, vss) + r21 / (1 + r21) * V(outn, out) + (h21q * ddt(V(outn, vss)) + k21q * ddt(V(out, vss))) / w50;

        // opamp_out, two poles, then the output swing
        // Its pole nodes hold the shift from the output at rest, so that the zero
        // start of the operating point lies inside the swing, where Newton converges.
        error_d = vos_d + cm_d * (tap_p - np0) + cm2_d * pow(tap_p - np0, 2) + cmq_d / w50 * ddt(tap_p)
            + nl2_d * shift_d * shift_d + nl3_d * shift_d * shift_d * shift_d;
        I(pole_d) <+ V(pole_d) - (a0_d * (tap_p - tap_n + error_d) - out0_d) + ddt(V(pole_d)) / (2 * `M_PI * fp1_d);
        I(drive) <+ V(drive) - V(pole_d) + ddt(V(drive)) / (2 * `M_PI * fp2_d);

        // Leave the limit a small slope, so that Newton steps can return from overload
        swing = (1 - leak) * `soft_clamp(out0_d + V(drive), vol, voh, knee) + leak * (out0_d + V(drive));
        V(out, vss) <+ swing;

        // Supply current follows en. The signal path is modelled only with en high,
        // because a product with out would open the loop at the first Newton step.
        I(vdd, vss) <+ enabled * idd;
    end
endmodule
