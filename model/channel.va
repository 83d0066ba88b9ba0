// Behavioural model of the Galdre readout channel, in continuous time.

`include "constants.vams"
`include "disciplines.vams"

module galdre_channel(in, out, hit, vth, vbl, iref, vinj_hi, vinj_lo, inj, vdd, vddd, vss);
    inout in, out, hit, vth, vbl, iref, vinj_hi, vinj_lo, inj, vdd, vddd, vss;
    electrical in, out, hit, vth, vbl, iref, vinj_hi, vinj_lo, inj, vdd, vddd, vss;
    electrical csa, pzin, gout, shape1, shape2, shape3, hold, decision, plate;

    // CSA
    parameter real cf = 230f from (0:inf);
    parameter real cin = 1p from [0:inf);
    parameter real csa_in_q = 2.6;              // operating point of the open-loop curve
    parameter real csa_out_q = 2.7;
    parameter real csa_a0 = 2500 from (0:inf);
    parameter real csa_low = 1.8;
    parameter real csa_high = 3.2;
    parameter real csa_knee = 0.1 from (0:inf);
    parameter real csa_g = 2u from (0:inf);     // output conductance, gm = csa_a0 csa_g
    parameter real csa_cout = 1.5p from [0:inf);

    // RESET AND POLE-ZERO
    parameter real reset_is = 20p from (0:inf); // Mf at csa_out_q with its drain far off
    parameter real reset_n = 1.5 from (0:inf);
    parameter real reset_offset = 0;            // junction current out of in
    parameter real pz_ratio = 20 from (0:inf);
    parameter real cpz = 4.5p from (0:inf);
    parameter real cpin = 0 from [0:inf);
    parameter real rd = 1.2M from (0:inf);
    parameter real c2 = 0.75p from (0:inf);

    // GAIN STAGE
    parameter real gain_in_q = 2.6;
    parameter real gain_out_q = 2.6;
    parameter real gain_a0 = 2000 from (0:inf);
    parameter real gain_low = 0.1;
    parameter real gain_high = 3.2;
    parameter real gain_knee = 0.1 from (0:inf);
    parameter real gain_g = 1u from (0:inf);
    parameter real gain_cout = 0 from [0:inf);

    // SHAPER
    parameter real shaper_in_q = 2.6;           // input level that puts out at shaper_out_q
    parameter real shaper_out_q = 0.8;          // with vbl at shaper_vbl
    parameter real shaper_vbl = 0.8;
    parameter real shaper_dc_gain = 7.3 from (0:inf);
    parameter real shaper_gain = 7.3 from (0:inf);
    parameter real shaper_omega = 1M from (0:inf);
    parameter real shaper_q = 0.5 from (0:inf);
    parameter real shaper_tau = 10n from (0:inf);
    parameter real shaper_low = -0.7;
    parameter real shaper_high = 2.4;
    parameter real shaper_knee = 0.02 from (0:inf);
    parameter real shaper_curve = 0;

    // BASELINE HOLDER
    parameter real blh_rate = 3e-5 from (0:inf);     // A/(V s) of the integrating loop
    parameter real blh_range = 10n from (0:inf);
    parameter real blh_offset = 0;
    parameter real blh_swing = 0.07 from (0:inf);    // input stage saturation

    // DISCRIMINATOR
    parameter real disc_offset = 0;
    parameter real disc_feedback = 3m from (0:inf);
    parameter real disc_width = 0.7m from (0:inf);
    parameter real disc_tau = 20n from (0:inf);

    // INJECTION
    parameter real cinj = 50f from (0:inf);
    parameter real cplate = 3p from (0:inf);
    parameter real inj_gon = 1m from (0:inf);
    parameter real inj_return = 50n from (0:inf);
    parameter real inj_return_knee = 0.05 from (0:inf);

    // REFERENCE
    parameter real riref = 190k from (0:inf);

    // Internal states run as currents on a 1 pF scale.
    localparam real scale = 1p;

    real ut, vc, vi, vp, u, linear, shaped, on, x, y, drive;

    analog function real softplus;
        input arg;
        real arg;
        begin
            if (arg > 0)
                softplus = arg + ln(1 + exp(-arg));
            else
                softplus = ln(1 + exp(arg));
        end
    endfunction

    analog function real softclamp;
        input arg, low, high, knee;
        real arg, low, high, knee;
        begin
            softclamp = arg - knee * softplus((arg - high) / knee) + knee * softplus((low - arg) / knee);
        end
    endfunction

    // Output limits of an amplifier: a conductance a thousand times its own that sets in
    // over a quarter of the DC curve's knee, so the limits leave its gain alone between them.
    analog function real rail;
        input v, low, high, knee, g;
        real v, low, high, knee, g, sharp;
        begin
            sharp = knee / 4;
            rail = 1000 * g * sharp * (softplus((v - high) / sharp) - softplus((low - v) / sharp));
        end
    endfunction

    analog function real reset_current;
        input vsource, vdrain, vq, is, n, vt;
        real vsource, vdrain, vq, is, n, vt;
        begin
            reset_current = is * exp(min((vsource - vq) / (n * vt), 80)) * (1 - exp(min(-(vsource - vdrain) / vt, 80)));
        end
    endfunction

    analog begin
        ut = $vt;
        vc = V(csa, vss);
        vi = V(in, vss);
        vp = V(pzin, vss);

        // CSA: Cf and Mf around an amplifier with its open-loop curve
        I(in, vss) <+ ddt(cin * V(in, vss)) + reset_offset;
        I(in, csa) <+ ddt(cf * V(in, csa));
        I(csa, in) <+ reset_current(vc, vi, csa_out_q, reset_is, reset_n, ut);
        I(csa, vss) <+ csa_g * (vc - csa_out_q) + csa_a0 * csa_g * (vi - csa_in_q)
                       + rail(vc, csa_low, csa_high, csa_knee, csa_g);
        I(csa, vss) <+ ddt(csa_cout * V(csa, vss));

        // POLE-ZERO: pz_ratio copies of Mf, with Cpz
        I(csa, pzin) <+ ddt(cpz * V(csa, pzin));
        I(csa, pzin) <+ pz_ratio * reset_current(vc, vp, csa_out_q, reset_is, reset_n, ut);
        I(pzin, vss) <+ ddt(cpin * V(pzin, vss));

        // GAIN STAGE: Rd and C2 around an amplifier with its open-loop curve
        I(pzin, gout) <+ V(pzin, gout) / rd + ddt(c2 * V(pzin, gout));
        I(gout, vss) <+ gain_g * (V(gout, vss) - gain_out_q) + gain_a0 * gain_g * (vp - gain_in_q)
                        + rail(V(gout, vss), gain_low, gain_high, gain_knee, gain_g);
        I(gout, vss) <+ ddt(gain_cout * V(gout, vss));

        // SHAPER: two poles and a third, then the DC curve
        u = -shaper_dc_gain * (V(gout, vss) - shaper_in_q);
        I(shape1, vss) <+ scale * (ddt(V(shape1, vss)) - shaper_omega * (shaper_gain / shaper_dc_gain * u
                                   - V(shape2, vss) - V(shape1, vss) / shaper_q));
        I(shape2, vss) <+ scale * (ddt(V(shape2, vss)) - shaper_omega * V(shape1, vss));
        I(shape3, vss) <+ scale * (shaper_tau * ddt(V(shape3, vss)) + V(shape3, vss) - V(shape2, vss));
        linear = V(shape3, vss);
        shaped = softclamp(linear + shaper_curve * linear * linear, shaper_low, shaper_high, shaper_knee);
        V(out, vss) <+ V(vbl, vss) - shaper_vbl + shaper_out_q + shaped;

        // BASELINE HOLDER: slow integrator into pzin, sinking while out is high
        I(hold, vss) <+ scale * (ddt(V(hold, vss)) - blh_rate / blh_range
                                 * blh_swing * tanh((V(out, vbl) - blh_offset) / blh_swing));
        I(pzin, vss) <+ blh_range * tanh(V(hold, vss));

        // DISCRIMINATOR: a smooth latch, tau dy/dt = tanh((x + h y)/w) - y
        x = V(out, vth) - disc_offset;
        y = V(decision, vss);
        I(decision, vss) <+ scale * (disc_tau * ddt(y) + y - tanh((x + disc_feedback * y) / disc_width));
        V(hit, vss) <+ V(vddd, vss) * (1 + y) / 2;

        // INJECTION: plate to vinj_lo while inj is high, slow return to vinj_hi
        on = 1 / (1 + limexp(-(V(inj, vss) - V(vddd, vss) / 2) / 20m));
        I(in, plate) <+ ddt(cinj * V(in, plate));
        I(plate, vss) <+ ddt(cplate * V(plate, vss));
        I(plate, vinj_lo) <+ on * inj_gon * V(plate, vinj_lo);
        drive = tanh(V(vinj_hi, plate) / inj_return_knee);
        I(vinj_hi, plate) <+ (1 - on) * inj_return * drive;

        // REFERENCE
        I(iref, vss) <+ V(iref, vss) / riref;
    end
endmodule
