// Behavioural BUCS for the trim bench
`timescale 1ns / 1ps

module trim_model #(
    parameter real THRESHOLD_MV  = 25.6,
    parameter real STEP_MV       = 1.9,
    parameter real TONE_MV       = 25.0,
    parameter real DETECT_NS     = 600.0,
    parameter real RELEASE_NS    = 3000.0,
    parameter real SETTLE_NS     = 5500.0,
    parameter real OVERSHOOT_MV  = 6.0
) (
    input  logic       en,
    input  logic [4:0] code,
    input  logic       tone_on,
    output logic       cd
);

    real offset_mv = 0.0;
    real en_rise   = 0.0;
    real above_for = 0.0;
    real quiet_for = 0.0;
    logic latched  = 1'b0;

    function automatic real threshold(input int value, input real offset);
        return THRESHOLD_MV + offset + STEP_MV * (value - 16);
    endfunction

    always @(posedge en) en_rise = $realtime;

    // Step the detector every 10 ns, off the clock's edges
    initial begin
        cd = 1'b0;
        #3;
        forever begin
            if (en !== 1'b1) begin
                latched   = 1'b0;
                above_for = 0.0;
                quiet_for = 0.0;
            end else begin
                // The settling overshoot of vl lowers the threshold for
                // SETTLE_NS after en rises, so an early tone reads as a hit
                if (tone_on === 1'b1 && TONE_MV > threshold(code, offset_mv)
                        - ((($realtime - en_rise) < SETTLE_NS) ? OVERSHOOT_MV : 0.0))
                    above_for = above_for + 10.0;
                else
                    above_for = 0.0;
                if (above_for >= DETECT_NS)
                    latched = 1'b1;

                // Hold a detection through code changes until the tone has
                // been off for the release time
                quiet_for = (tone_on === 1'b1) ? 0.0 : quiet_for + 10.0;
                if (quiet_for >= RELEASE_NS)
                    latched = 1'b0;
            end
            cd = latched;
            #10;
        end
    end

endmodule
