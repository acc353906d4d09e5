// BUCS behavioural model

`include "constants.vams"
`include "disciplines.vams"

module bucs(rfin, en, code4, code3, code2, code1, code0, dout, cd, vdd, vss);
    inout rfin, en, code4, code3, code2, code1, code0, dout, cd, vdd, vss;
    electrical rfin, en, code4, code3, code2, code1, code0, dout, cd, vdd, vss;
    electrical g, gd, b, rl, rh, o, ob, x, doutb, z;

    // Defaults are the figures that the model bench extracts at tt (signoff
    // sim signoff/bucs.toml model --corner tt, extracted core, Schmitt slicer D
    // and BS-aid kick cancellation), rounded to four digits.

    // input coupling
    parameter real cfb = 2.062e-12 from (0:inf);
    parameter real cg = 1.299e-13 from (0:inf);
    parameter real cgo = 2.238e-14 from (0:inf);
    parameter real rbias = 28e3 from (0:inf);

    // generator at the mid code, and the rails' source
    parameter real vm = 0.57 from (0:inf);
    parameter real rest_distance = 0.01368;
    parameter real code_step = 0.0005776;
    parameter real bs_step = 0.003468 from [0:inf);
    parameter real rrail = 7.336e+04 from (0:inf);
    parameter real crail = 5.404e-12 from (0:inf);

    // main amplifier
    parameter real trip = 0.5687 from (0:inf);
    parameter real offset = 0;
    parameter real gain = 30.86 from (1:inf);
    parameter real tail_low = 0.06785 from (0:inf);
    parameter real tail_high = 0.07623 from (0:inf);
    parameter real gm = 0.002961 from (0:inf);
    parameter real gm_delay = 1.182e-11 from (0:inf);
    parameter real co = 3.495e-14 from (0:inf);

    // buffer
    parameter real buffer_trip = 0.612 from (0:inf);
    parameter real buffer_gain = 17.12 from (1:inf);
    parameter real buffer_tail_low = 0.05325 from (0:inf);
    parameter real buffer_tail_high = 0.05713 from (0:inf);
    parameter real buffer_time = 4.574e-10 from (0:inf);
    parameter real buffer_knee = 0.4186 from (0:inf);

    // BS-aid
    parameter real raid = 5153 from (0:inf);

    // integrator and slicers
    parameter real release_time = 3.113e-07 from (0:inf);
    parameter real cx = 1.049e-12 from (0:inf);
    parameter real kdis = 0.0004202 from (0:inf);
    parameter real vtdis = 0.3844 from (0:inf);
    // slicer D is a Schmitt trigger: dout rises as x falls past slicer_trip
    // and falls as x rises past slicer_release
    parameter real slicer_trip = 0.6725 from (0:inf);
    parameter real slicer_release = 0.8016 from (0:inf);
    parameter real slicer_width = 20e-3 from (0:inf);
    parameter real cd_delay = 1.793e-07 from (0:inf);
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

    real vsup, half, span, enabled, code, vl, vh, aid, gstatic, ostatic, drive, idis, soft, rise, trip_now;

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

        // slice dout from x and invert it for the BS-aid. The trip moves from
        // slicer_trip to slicer_release as dout rises, which is the Schmitt
        // trigger's own feedback, and dout's node capacitance lets it settle
        // on one side.
        rise = min(max(V(dout, vss) / span * 0.5, 0.0), 1.0);
        trip_now = slicer_trip + (slicer_release - slicer_trip) * rise;
        I(dout, vss) <+ (V(dout, vss) - enabled * half * (1 - tanh((V(x, vss) - trip_now) / slicer_width))) / rout;
        I(dout, vss) <+ cnode * ddt(V(dout, vss));
        I(doutb, vss) <+ (V(doutb, vss) - half * (1 - tanh((V(dout, vss) - half) / logic_width))) / rout;
        I(doutb, vss) <+ cnode * ddt(V(doutb, vss));

        // filter dout and slice cd
        I(z, vss) <+ cx * ddt(V(z, vss)) + (V(z, vss) - V(dout, vss)) * cx / cd_delay;
        I(cd, vss) <+ (V(cd, vss) - enabled * half * (1 + tanh((V(z, vss) - cd_trip) / slicer_width))) / rout;
    end
endmodule
