// Trim search for d_cosim
`timescale 1ns / 1ps

// ngspice orders the ports of a d_cosim instance by itself, so every signal
// goes through one input vector and one output vector. The first node of
// each vector on the instance line is its most significant bit.
module cosim_search #(
    parameter int SETTLE = 6,
    parameter int LISTEN = 8
) (
    input  logic [2:0]  stimulus,
    output logic [13:0] response
);

    logic [4:0] code;
    logic       en;
    logic       tone_on;
    logic [4:0] fuse_out;
    logic       done;
    logic       out_of_range;

    bucs_trim search (
        .clk          (stimulus[2]),
        .rst_n        (stimulus[1]),
        .tester       (1'b1),
        .settle       (8'(SETTLE)),
        .listen       (8'(LISTEN)),
        .fuse_in      (5'd0),
        .host_en      (1'b0),
        .cd           (stimulus[0]),
        .code         (code),
        .en           (en),
        .tone_on      (tone_on),
        .fuse_out     (fuse_out),
        .done         (done),
        .out_of_range (out_of_range)
    );

    assign response = {code, en, tone_on, fuse_out, done, out_of_range};

endmodule
