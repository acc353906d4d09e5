// BUCS behavioural model

`include "constants.vams"
`include "disciplines.vams"

module bucs(rfin, en, code4, code3, code2, code1, code0, dout, cd, vdd, vss);
    inout rfin, en, code4, code3, code2, code1, code0, dout, cd, vdd, vss;
    electrical rfin, en, code4, code3, code2, code1, code0, dout, cd, vdd, vss;
    electrical g, gd, b, rl, rh, o, ob, x, doutb, z;

    // Defaults are the figures that the model bench extracts at tt.

    // input coupling
    parameter real cfb = 2.062e-12 from (0:inf);
    parameter real cg = 0.180e-12 from (0:inf);
    parameter real cgo = 22.7e-15 from (0:inf);
    parameter real rbias = 28e3 from (0:inf);

    // generator at the mid code, and the rails' source
    parameter real vm = 0.5607 from (0:inf);
    parameter real rest_distance = 12.43e-3;
    parameter real code_step = 1.024e-3;
    parameter real bs_step = 3.08e-3 from [0:inf);
    parameter real rrail = 64.9e3 from (0:inf);
    parameter real crail = 5.75e-12 from (0:inf);

    // main amplifier
    parameter real trip = 0.5591 from (0:inf);
    parameter real offset = 0;
    parameter real gain = 35.2 from (1:inf);
    parameter real tail_low = 0.0728 from (0:inf);
    parameter real tail_high = 0.0833 from (0:inf);
    parameter real gm = 2.39e-3 from (0:inf);
    parameter real gm_delay = 22.3e-12 from (0:inf);
    parameter real co = 34.6e-15 from (0:inf);

    // buffer
    parameter real buffer_trip = 0.6120 from (0:inf);
    parameter real buffer_gain = 17.1 from (1:inf);
    parameter real buffer_tail_low = 0.0539 from (0:inf);
    parameter real buffer_tail_high = 0.0575 from (0:inf);
    parameter real buffer_time = 0.456e-9 from (0:inf);
    parameter real buffer_knee = 0.419 from (0:inf);

    // BS-aid
    parameter real raid = 4.92e3 from (0:inf);

    // integrator and slicers
    parameter real release_time = 0.311e-6 from (0:inf);
    parameter real cx = 1.05e-12 from (0:inf);
    parameter real kdis = 4.22e-4 from (0:inf);
    parameter real vtdis = 0.384 from (0:inf);
    parameter real slicer_trip = 0.6965 from (0:inf);
    parameter real slicer_width = 20e-3 from (0:inf);
    parameter real cd_delay = 0.183e-6 from (0:inf);
    parameter real cd_trip = 0.6 from (0:inf);

    // logic levels and output drive
    parameter real logic_width = 20e-3 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real cnode = 20e-15 from (0:inf);

    // Input that holds an inverter's output, in u = 1 - output / half: the
    // atanh of a tanh transfer within |u| < 0.5 and straight tails beyond,
    // because the devices leave saturation well before the rails
    analog function real static_input;
        input u, scale, tail_low, tail_high;
        real u, scale, tail_low, tail_high, knee, core;
        begin
            knee = 0.5;
            if (u > knee)
                core = scale * 0.5 * ln(3.0) + tail_low * (u - knee);
            else if (u < -knee)
                core = -scale * 0.5 * ln(3.0) + tail_high * (u + knee);
            else
                core = scale * 0.5 * ln((1 + u) / (1 - u));
            static_input = core + 10 * (u - min(max(u, -1.0), 1.0));
        end
    endfunction

    real vsup, half, span, enabled, code, vl, vh, aid, gstatic, ostatic, drive, idis, soft;

    analog begin
        vsup = V(vdd, vss);
        half = 0.5 * vsup;

        // Keep the slopes finite while the supply is still at zero in the first iterations
        span = max(half, 0.1);

        // decode the static pins
        enabled = 0.5 * (1 + tanh((V(en, vss) - half) / logic_width));
        code = 0.5 * (1 + tanh((V(code0, vss) - half) / logic_width))
            + 1.0 * (1 + tanh((V(code1, vss) - half) / logic_width))
            + 2.0 * (1 + tanh((V(code2, vss) - half) / logic_width))
            + 4.0 * (1 + tanh((V(code3, vss) - half) / logic_width))
            + 8.0 * (1 + tanh((V(code4, vss) - half) / logic_width));

        // place the rails behind their source
        vl = enabled * (vm - rest_distance - code_step * (code - 16));
        vh = vl + enabled * bs_step;
        I(rl, vss) <+ (V(rl, vss) - vl) / rrail + crail * ddt(V(rl, vss));
        I(rh, vss) <+ (V(rh, vss) - vh) / rrail + crail * ddt(V(rh, vss));

        // couple rfin to g and bias g from b
        I(rfin, g) <+ cfb * ddt(V(rfin, g));
        I(g, vss) <+ cg * ddt(V(g, vss));
        I(g, o) <+ cgo * ddt(V(g, o));
        I(b, g) <+ V(b, g) / rbias;

        // connect b to vl or vh from doutb
        aid = 0.5 * (1 + tanh((V(doutb, vss) - half) / logic_width));
        I(b, rl) <+ aid * V(b, rl) / raid;
        I(b, rh) <+ (1 - aid) * V(b, rh) / raid;

        // The main amplifier's current is gm times the distance of g from the
        // input that would hold o where it is, with g delayed by gm_delay.
        // offset is the main amplifier's trip against the replica's, for dies
        // away from the mean.
        I(gd, vss) <+ (V(gd, vss) - V(g, vss)) / rout + gm_delay / rout * ddt(V(gd, vss));
        gstatic = trip + offset + static_input(1 - V(o, vss) / span, span / gain, tail_low, tail_high);
        I(o, vss) <+ gm * (V(gd, vss) - gstatic) + co * ddt(V(o, vss));

        // The buffer's drive grows as a sinh of o's distance from the input
        // that would hold ob, because near the slow corner its devices are
        // close to their threshold. Beyond 8 knees it grows in a straight
        // line, which keeps the first iterations of an operating point finite
        // and the matrix regular.
        ostatic = buffer_trip + static_input(1 - V(ob, vss) / span, span / buffer_gain, buffer_tail_low, buffer_tail_high);
        drive = (V(o, vss) - ostatic) / buffer_knee;
        if (drive > 8)
            drive = sinh(8.0) + cosh(8.0) * (drive - 8);
        else if (drive < -8)
            drive = -sinh(8.0) + cosh(8.0) * (drive + 8);
        else
            drive = sinh(drive);
        I(ob, vss) <+ buffer_gain / rout * buffer_knee * drive + buffer_time / rout * ddt(V(ob, vss));

        // discharge x from ob and release it through the resistor
        soft = 0.02 * ln(1 + exp((V(ob, vss) - vtdis) / 0.02));
        idis = kdis * soft * soft * tanh(V(x, vss) / 0.05);
        I(x, vss) <+ cx * ddt(V(x, vss)) + (V(x, vss) - vsup) * cx / release_time + idis;

        // slice dout from x and invert it for the BS-aid
        I(dout, vss) <+ (V(dout, vss) - enabled * half * (1 - tanh((V(x, vss) - slicer_trip) / slicer_width))) / rout;
        I(doutb, vss) <+ (V(doutb, vss) - half * (1 - tanh((V(dout, vss) - half) / logic_width))) / rout;
        I(doutb, vss) <+ cnode * ddt(V(doutb, vss));

        // filter dout and slice cd
        I(z, vss) <+ cx * ddt(V(z, vss)) + (V(z, vss) - V(dout, vss)) * cx / cd_delay;
        I(cd, vss) <+ (V(cd, vss) - enabled * half * (1 + tanh((V(z, vss) - cd_trip) / slicer_width))) / rout;
    end
endmodule
