// ============================================================================
// selftest_tb.sv    self-checking testbench of the self-test logic
// ============================================================================

`timescale 1ns / 1ps

module selftest_tb;

    localparam real PERIOD = 6.25;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       hit = 1'b0;
    logic [7:0] win_lo = 8'd28;
    logic [7:0] win_hi = 8'd34;
    logic       strobe;
    logic [7:0] count;
    logic       done;
    logic       pass;

    int failures = 0;
    int checks = 0;

    // channel stand-in: HIT high for a set number of clock periods after STROBE
    int  hit_cycles = 30;
    bit  channel_dead = 1'b0;
    real hit_delay = 20.0;

    selftest dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge strobe) begin
        if (!channel_dead) begin
            #(hit_delay) hit = 1'b1;
            #(hit_cycles * PERIOD) hit = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------

    task automatic check(input string name, input bit condition);
        checks++;
        if (condition) begin
            $display("check %-36s ok", name);
        end else begin
            failures++;
            $display("check %-36s MISS (count %0d done %b pass %b strobe %b)",
                     name, count, done, pass, strobe);
        end
    endtask

    task automatic wait_done(input int limit_cycles, output bit finished);
        finished = 1'b0;
        repeat (limit_cycles) begin
            @(posedge clk);
            if (done === 1'b1) begin
                finished = 1'b1;
                return;
            end
        end
    endtask

    task automatic run_test(input int cycles, input bit dead, output bit finished);
        hit_cycles   = cycles;
        channel_dead = dead;
        test_en = 1'b1;
        wait_done(700, finished);
    endtask

    task automatic end_test;
        test_en = 1'b0;
        repeat (40) @(posedge clk);
    endtask

    // ------------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------------

    bit finished;
    realtime done_at;
    realtime strobe_fall;

    initial begin
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // healthy channel
        run_test(30, 1'b0, finished);
        check("healthy: done", finished);
        check("healthy: count 30", count == 8'd30);
        check("healthy: pass", pass === 1'b1);
        done_at = $realtime;
        @(negedge strobe);
        strobe_fall = $realtime;
        check("healthy: strobe falls 16 cycles after done",
              (strobe_fall - done_at) >= 15 * PERIOD && (strobe_fall - done_at) <= 17 * PERIOD);
        repeat (20) @(posedge clk);
        check("healthy: results hold", done === 1'b1 && pass === 1'b1 && count == 8'd30);
        end_test();
        check("test off: cleared", done === 1'b0 && pass === 1'b0 && count == 8'd0);

        // window edges
        run_test(28, 1'b0, finished);
        check("count at win_lo passes", finished && count == 8'd28 && pass === 1'b1);
        end_test();
        run_test(34, 1'b0, finished);
        check("count at win_hi passes", finished && count == 8'd34 && pass === 1'b1);
        end_test();
        run_test(35, 1'b0, finished);
        check("count at win_hi + 1 fails", finished && count == 8'd35 && pass === 1'b0);
        end_test();
        run_test(27, 1'b0, finished);
        check("count at win_lo - 1 fails", finished && count == 8'd27 && pass === 1'b0);
        end_test();

        // weak rundown mirror: 286 cycles would wrap to 30 in eight bits
        run_test(286, 1'b0, finished);
        check("weak mirror: done", finished);
        check("weak mirror: count saturates", count == 8'd255);
        check("weak mirror: no pass", pass === 1'b0);
        end_test();

        // a saturated count never passes, even with the window wide open
        win_lo = 8'd0;
        win_hi = 8'd255;
        run_test(300, 1'b0, finished);
        check("saturated count fails an open window", finished && count == 8'd255 && pass === 1'b0);
        end_test();
        win_lo = 8'd28;
        win_hi = 8'd34;

        // dead channel, after a hit outside test mode
        hit = 1'b1;
        repeat (30) @(posedge clk);
        hit = 1'b0;
        repeat (10) @(posedge clk);
        check("hit outside test mode not counted", count == 8'd0 && done === 1'b0);
        run_test(30, 1'b1, finished);
        check("dead channel: done", finished);
        check("dead channel: count 0 and no pass", count == 8'd0 && pass === 1'b0);
        end_test();

        // reset in the middle of a test
        hit_cycles   = 30;
        channel_dead = 1'b0;
        test_en = 1'b1;
        @(posedge hit);
        repeat (10) @(posedge clk);
        #1 rst_n = 1'b0;
        #(2 * PERIOD);
        check("reset mid-test: outputs cleared",
              count == 8'd0 && done === 1'b0 && pass === 1'b0 && strobe === 1'b0);
        @(negedge hit);
        repeat (10) @(posedge clk);
        #1 rst_n = 1'b1;
        wait_done(700, finished);
        check("reset mid-test: next test completes", finished && count == 8'd30 && pass === 1'b1);
        end_test();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a stuck sequence still ends the run
    initial begin
        #200000;
        $display("failures = %0d", failures + 1);
        $display("testbench timed out");
        $fatal(1);
    end

endmodule
