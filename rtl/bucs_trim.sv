// BUCS trim search
`timescale 1ns / 1ps

module bucs_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tester,
    input  logic [7:0] settle,
    input  logic [7:0] listen,
    input  logic [4:0] fuse_in,
    input  logic       host_en,
    input  logic       cd,
    output logic [4:0] code,
    output logic       en,
    output logic       tone_on,
    output logic [4:0] fuse_out,
    output logic       done,
    output logic       out_of_range
);

    typedef enum logic [2:0] {
        IDLE,
        PARK,
        SETTLE,
        LISTEN,
        QUIET,
        STEP,
        FINISH
    } state_t;

    state_t     state;
    logic [4:0] trial;
    logic [7:0] count;
    logic       search_en;
    logic       hit;
    logic       cd_meta;
    logic       cd_sync;

    // Synchronise cd
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cd_meta <= 1'b0;
            cd_sync <= 1'b0;
        end else begin
            cd_meta <= cd;
            cd_sync <= cd_meta;
        end
    end

    // Scan the code down from 31
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            trial        <= 5'd31;
            count        <= 8'd0;
            search_en    <= 1'b0;
            hit          <= 1'b0;
            tone_on      <= 1'b0;
            fuse_out     <= 5'd0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
        end else if (!tester) begin
            state        <= IDLE;
            trial        <= 5'd31;
            count        <= 8'd0;
            search_en    <= 1'b0;
            hit          <= 1'b0;
            tone_on      <= 1'b0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            case (state)
                // Start a search with the core parked
                IDLE: begin
                    trial <= 5'd31;
                    count <= settle;
                    state <= PARK;
                end

                // Hold en low for the settle count so that the core returns
                // to rest and a previous detection can't hold through
                // hysteresis
                PARK: begin
                    if (count == 8'd0) begin
                        search_en <= 1'b1;
                        count     <= settle;
                        state     <= SETTLE;
                    end else begin
                        count <= count - 8'd1;
                    end
                end

                // Wait for the bias to settle with the tone off
                SETTLE: begin
                    if (count == 8'd0) begin
                        tone_on <= 1'b1;
                        count   <= listen;
                        state   <= LISTEN;
                    end else begin
                        count <= count - 8'd1;
                    end
                end

                // Sample cd at the end of the listen window
                LISTEN: begin
                    if (count == 8'd0) begin
                        hit     <= cd_sync;
                        tone_on <= 1'b0;
                        state   <= QUIET;
                    end else begin
                        count <= count - 8'd1;
                    end
                end

                // Drop en one cycle after the tone
                QUIET: begin
                    search_en <= 1'b0;
                    state     <= STEP;
                end

                // Decide with en already low, so that the code never moves
                // while the core is on
                STEP: begin
                    if (hit || trial == 5'd0) begin
                        out_of_range <= (hit && trial == 5'd31) || (!hit && trial == 5'd0);
                        fuse_out     <= (hit && trial != 5'd31) ? trial + 5'd1 : trial;
                        state        <= FINISH;
                    end else begin
                        trial <= trial - 5'd1;
                        count <= settle;
                        state <= PARK;
                    end
                end

                // Hold the result
                default: begin
                    trial <= fuse_out;
                    done  <= 1'b1;
                end
            endcase
        end
    end

    // Select the tester or the fuses and host
    assign code = tester ? trial : fuse_in;
    assign en   = tester ? search_en : host_en;

endmodule
