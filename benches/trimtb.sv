// Trim search testbench
`timescale 1ns / 1ps

module trimtb;

    localparam real PERIOD_NS = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       tester = 1'b0;
    logic [7:0] settle = 8'd60;
    logic [7:0] listen = 8'd10;
    logic [4:0] fuse_in = 5'd0;
    logic       host_en = 1'b0;
    logic       cd;
    logic [4:0] code;
    logic       en;
    logic       tone_on;
    logic [4:0] fuse_out;
    logic       done;
    logic       out_of_range;

    int  failures = 0;
    int  trials = 0;
    bit  watching = 1'b0;
    real en_rise = 0.0;
    real en_fall = -1.0;
    real tone_fall = -1.0;
    real code_change = -1.0;

    bucs_trim dut (.*);
    trim_model macro (.en(en), .code(code), .tone_on(tone_on), .cd(cd));

    always #(PERIOD_NS / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // Check the sequencing rules while a search runs
    always @(posedge en) begin
        en_rise = $realtime;
        if (watching) begin
            trials++;
            if (code_change == $realtime)
                fail("en rose with the code");
        end
    end

    always @(negedge en) begin
        en_fall = $realtime;
        if (watching && (tone_on !== 1'b0 || tone_fall == $realtime))
            fail("en fell before the tone was off");
    end

    always @(posedge tone_on) begin
        if (watching) begin
            if (en !== 1'b1)
                fail("tone on with en low");
            else if ($realtime - en_rise < settle * PERIOD_NS)
                fail($sformatf("tone on %0.0f ns after en rose, settle is %0d cycles",
                               $realtime - en_rise, settle));
        end
    end

    always @(negedge tone_on) tone_fall = $realtime;

    // Raise cd 1.5 cycles before the listen window ends, too late for a
    // search that samples cd through two flip-flops
    bit late_cd = 1'b0;

    always @(posedge tone_on) begin
        if (late_cd) begin
            #((listen - 0.5) * PERIOD_NS);
            force cd = 1'b1;
            @(negedge tone_on);
            release cd;
        end
    end

    always @(code) begin
        code_change = $realtime;
        if (watching && (en !== 1'b0 || en_fall == $realtime))
            fail($sformatf("code changed to %0d with en high", code));
    end

    // Predict the search's result from the model's thresholds
    task automatic expect_result(input real offset, output int result, output bit flag);
        result = -1;
        for (int value = 0; value < 32 && result < 0; value++)
            if (!(macro.TONE_MV > macro.threshold(value, offset)))
                result = value;
        flag = (result <= 0);
        if (result < 0)
            result = 31;
    endtask

    // Run one search on a die with the given offset
    task automatic search(input real offset, input int settle_cycles, input int listen_cycles);
        int  result;
        bit  flag;
        real start;

        expect_result(offset, result, flag);
        $display("search: offset %0.1f mV, settle %0d, listen %0d, expecting code %0d, flag %b",
                 offset, settle_cycles, listen_cycles, result, flag);
        macro.offset_mv = offset;
        settle = settle_cycles;
        listen = listen_cycles;
        tester = 1'b1;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        watching = 1'b1;
        trials = 0;
        start = $realtime;

        fork : wait_done
            wait (done === 1'b1);
            #(33 * (2 * settle_cycles + listen_cycles + 8) * PERIOD_NS);
        join_any
        disable wait_done;
        repeat (2) @(negedge clk);
        watching = 1'b0;

        if (done !== 1'b1)
            fail("search did not finish");
        if (fuse_out !== result[4:0])
            fail($sformatf("result %0d, expected %0d", fuse_out, result));
        if (out_of_range !== flag)
            fail($sformatf("out-of-range flag %b, expected %b", out_of_range, flag));
        if (code !== fuse_out || en !== 1'b0 || tone_on !== 1'b0)
            fail("finished without the result on code, en low and the tone off");
        if (trials != (flag ? (result == 31 ? 1 : 32) : 33 - result))
            fail($sformatf("%0d trials", trials));
        $display("search: code %0d, flag %b, %0d trials in %0.1f us",
                 fuse_out, out_of_range, trials, ($realtime - start) / 1000.0);
    endtask

    // Check the pass-through outside tester mode
    task automatic pass_through();
        $display("pass-through: fuses and host en");
        tester = 1'b0;
        @(negedge clk);
        for (int value = 0; value < 32; value += 5) begin
            fuse_in = value;
            host_en = value[0];
            @(negedge clk);
            if (code !== fuse_in || en !== host_en)
                fail($sformatf("fuses %0d and host en %b gave code %0d and en %b",
                               fuse_in, host_en, code, en));
            if (tone_on !== 1'b0 || done !== 1'b0)
                fail("tone or done high outside tester mode");
        end
        host_en = 1'b0;
    endtask

    initial begin
        search(-20.0, 60, 10);
        search(-5.0, 60, 10);
        search(5.0, 60, 10);
        search(11.0, 60, 10);
        search(-29.0, 60, 10);
        search(29.0, 60, 10);
        search(-35.0, 60, 10);
        search(35.0, 60, 10);
        search(-5.0, 90, 20);

        $display("late cd: a detection that reaches the synchroniser too late is missed");
        late_cd = 1'b1;
        search(35.0, 60, 10);
        late_cd = 1'b0;
        pass_through();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
