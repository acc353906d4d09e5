// Trim search reset test
`timescale 1ns / 1ps

module trimtb_reset;

    localparam real PERIOD_NS = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       tester = 1'b0;
    logic [7:0] settle = 8'd4;
    logic [7:0] listen = 8'd2;
    logic [4:0] fuse_in = 5'd21;
    logic       host_en = 1'b0;
    logic       cd = 1'b0;
    logic [4:0] code;
    logic       en;
    logic       tone_on;
    logic [4:0] fuse_out;
    logic       done;
    logic       out_of_range;

    logic [14:0] unknown = '0;

    bucs_trim dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Note every output bit that is ever X or Z
    task automatic sample();
        logic [14:0] outputs;
        outputs = {code, en, tone_on, fuse_out, done, out_of_range};
        for (int bit_index = 0; bit_index < 15; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
    endtask

    // Reset in one mode, then clock for a while
    task automatic reset_in(input logic mode);
        $display("reset: tester %b", mode);
        tester = mode;
        #3 rst_n = 1'b0;
        #(PERIOD_NS) sample();
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (400) begin
            @(negedge clk);
            sample();
        end
    endtask

    initial begin
        reset_in(1'b1);
        reset_in(1'b0);
        $display("unknown output bits: %b (code, en, tone_on, fuse_out, done, out_of_range)", unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
