// BUCS behavioural model

`include "constants.vams"
`include "disciplines.vams"

module bucs(rfin, en, code4, code3, code2, code1, code0, dout, cd, vdd, vss);
    inout rfin, en, code4, code3, code2, code1, code0, dout, cd, vdd, vss;
    electrical rfin, en, code4, code3, code2, code1, code0, dout, cd, vdd, vss;
    electrical g, b, o, ob, x, doutb, z;

    // Defaults are the figures that the model bench extracts at tt.

    // input coupling
    parameter real cfb = 2e-12 from (0:inf);
    parameter real gate_gain = 0.824 from (0:1);
    parameter real rbias = 28e3 from (0:inf);

    // generator at the mid code
    parameter real vm = 0.561 from (0:inf);
    parameter real rest_distance = 12.4e-3;
    parameter real code_step = 1.02e-3;
    parameter real bs_step = 3e-3 from [0:inf);

    // main amplifier and buffer
    parameter real trip = 0.559 from (0:inf);
    parameter real offset = 0;
    parameter real gain = 35 from (0:inf);
    parameter real overdrive = 10e-3;
    parameter real buffer_trip = 0.612 from (0:inf);
    parameter real buffer_gain = 17 from (0:inf);

    // BS-aid
    parameter real raid = 5e3 from (0:inf);

    // integrator and slicers
    parameter real release_time = 0.31e-6 from (0:inf);
    parameter real cx = 1e-12 from (0:inf);
    parameter real kdis = 4e-4 from (0:inf);
    parameter real vtdis = 0.4 from (0:inf);
    parameter real slicer_trip = 0.70 from (0:inf);
    parameter real slicer_width = 20e-3 from (0:inf);
    parameter real cd_delay = 0.18e-6 from (0:inf);
    parameter real cd_trip = 0.6 from (0:inf);

    // logic levels and output drive
    parameter real logic_width = 20e-3 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real cnode = 20e-15 from (0:inf);

    real vsup, half, span, enabled, code, vl, vh, aid, otarget, obtarget, idis, soft;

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

        // place the rails from the rest distance and the BS-aid step
        vl = enabled * (vm - rest_distance - code_step * (code - 16));
        vh = vl + enabled * bs_step;

        // couple rfin to g and bias g from b
        I(rfin, g) <+ cfb * ddt(V(rfin, g));
        I(g, vss) <+ cfb * (1 / gate_gain - 1) * ddt(V(g, vss));
        I(b, g) <+ V(b, g) / rbias;

        // move b between vl and vh from doutb
        aid = 0.5 * (1 + tanh((V(doutb, vss) - half) / logic_width));
        I(b, vss) <+ (V(b, vss) - (aid * vl + (1 - aid) * vh)) / raid;
        I(b, vss) <+ cnode * ddt(V(b, vss));

        // The trip is shifted by the overdrive that the core and buffer
        // need at 433.92 MHz, because the stages themselves have no delay here.
        // offset is the main amplifier's trip against the replica's, for dies
        // away from the mean.
        otarget = half * (1 - tanh((V(g, vss) - trip - offset - overdrive) * gain / span));
        I(o, vss) <+ (V(o, vss) - otarget) / rout + cnode * ddt(V(o, vss));
        obtarget = half * (1 + tanh((buffer_trip - V(o, vss)) * buffer_gain / span));
        I(ob, vss) <+ (V(ob, vss) - obtarget) / rout + cnode * ddt(V(ob, vss));

        // discharge x fast from ob and release it through the resistor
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
