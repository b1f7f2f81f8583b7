// ============================================================================
// selftest_tb.sv    self-checking testbench of the self-test logic
// ============================================================================

`timescale 1ns / 1ps

module selftest_tb;

    localparam real PERIOD = 6.25;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       hit;
    logic [7:0] win_lo = 8'd0;
    logic [7:0] win_hi = 8'd0;
    logic       strobe;
    logic [7:0] count;
    logic       done;
    logic       pass;

    int failures = 0;
    int checks = 0;

    // ------------------------------------------------------------------------
    // channels
    // ------------------------------------------------------------------------
    // Three copies of the model: a healthy channel, one whose rundown mirror
    // runs at a tenth of its current, and one whose shaper passes nothing.
    // The selected one returns HIT.

    typedef enum int {HEALTHY, WEAK_MIRROR, DEAD} channel_t;

    channel_t channel = HEALTHY;
    real      i_in = 0.0;
    logic     out_healthy, out_weak, out_dead;
    real      sh_healthy, sh_weak, sh_dead;
    real      cw_healthy, cw_weak, cw_dead;

    goslope_model #(.STEP_NS(0.05)) healthy (
        .i_in(i_in), .test_en(test_en), .strobe(strobe),
        .out(out_healthy), .out_sh(sh_healthy), .v_cw(cw_healthy));

    goslope_model #(.STEP_NS(0.05), .RUNDOWN_V_PER_NS(0.0000909)) weak_mirror (
        .i_in(0.0), .test_en(test_en), .strobe(strobe),
        .out(out_weak), .out_sh(sh_weak), .v_cw(cw_weak));

    goslope_model #(.STEP_NS(0.05), .G_SHAPER(0.0)) dead (
        .i_in(0.0), .test_en(test_en), .strobe(strobe),
        .out(out_dead), .out_sh(sh_dead), .v_cw(cw_dead));

    always_comb
        case (channel)
            WEAK_MIRROR: hit = out_weak;
            DEAD:        hit = out_dead;
            default:     hit = out_healthy;
        endcase

    selftest dut (.*);

    always #(PERIOD / 2) clk = ~clk;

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

    task automatic run_test(input channel_t which, output bit finished);
        channel = which;
        test_en = 1'b1;
        wait_done(700, finished);
    endtask

    // the holder settles from the reverse injection before the next test
    task automatic end_test;
        test_en = 1'b0;
        repeat (2000) @(posedge clk);
    endtask

    // ------------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------------

    bit         finished;
    realtime    done_at;
    realtime    strobe_fall;
    logic [7:0] healthy_count;

    initial begin
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // healthy channel, with a window wide enough for any sane width
        win_lo = 8'd20;
        win_hi = 8'd80;
        run_test(HEALTHY, finished);
        healthy_count = count;
        $display("healthy count %0d", healthy_count);
        check("healthy: done", finished);
        check("healthy: count inside 20 to 80", count >= 8'd20 && count <= 8'd80);
        check("healthy: pass", pass === 1'b1);
        done_at = $realtime;
        @(negedge strobe);
        strobe_fall = $realtime;
        check("healthy: strobe falls 16 cycles after done",
              (strobe_fall - done_at) >= 15 * PERIOD && (strobe_fall - done_at) <= 17 * PERIOD);
        repeat (20) @(posedge clk);
        check("healthy: reverse step gives no hit", hit === 1'b0);
        check("healthy: results hold", done === 1'b1 && pass === 1'b1 && count == healthy_count);
        end_test();
        check("test off: cleared", done === 1'b0 && pass === 1'b0 && count == 8'd0);

        // window edges around the healthy count
        win_lo = healthy_count;
        win_hi = healthy_count + 8'd4;
        run_test(HEALTHY, finished);
        check("count at win_lo passes", finished && count == healthy_count && pass === 1'b1);
        end_test();
        win_lo = healthy_count - 8'd4;
        win_hi = healthy_count;
        run_test(HEALTHY, finished);
        check("count at win_hi passes", finished && count == healthy_count && pass === 1'b1);
        end_test();
        win_hi = healthy_count - 8'd1;
        run_test(HEALTHY, finished);
        check("count at win_hi + 1 fails", finished && count == healthy_count && pass === 1'b0);
        end_test();
        win_lo = healthy_count + 8'd1;
        win_hi = healthy_count + 8'd4;
        run_test(HEALTHY, finished);
        check("count at win_lo - 1 fails", finished && count == healthy_count && pass === 1'b0);
        end_test();

        // weak rundown mirror: the width runs past 255 cycles
        win_lo = 8'd0;
        win_hi = 8'd255;
        run_test(WEAK_MIRROR, finished);
        check("weak mirror: done", finished);
        check("weak mirror: count saturates", count == 8'd255);
        check("weak mirror: no pass, even with the window wide open", pass === 1'b0);
        wait (out_weak === 1'b0);
        end_test();

        // a hit outside test mode is not counted
        win_lo = healthy_count - 8'd4;
        win_hi = healthy_count + 8'd4;
        channel = HEALTHY;
        i_in = 100.0e-15 / 1.0e-9;
        #1.0 i_in = 0.0;
        wait (hit === 1'b1);
        wait (hit === 1'b0);
        repeat (10) @(posedge clk);
        check("hit outside test mode not counted", count == 8'd0 && done === 1'b0);
        repeat (2000) @(posedge clk);

        // dead channel
        run_test(DEAD, finished);
        check("dead channel: done", finished);
        check("dead channel: count 0 and no pass", count == 8'd0 && pass === 1'b0);
        end_test();

        // reset in the middle of a test
        channel = HEALTHY;
        test_en = 1'b1;
        @(posedge hit);
        repeat (10) @(posedge clk);
        #1 rst_n = 1'b0;
        #(2 * PERIOD);
        check("reset mid-test: outputs cleared",
              count == 8'd0 && done === 1'b0 && pass === 1'b0 && strobe === 1'b0);
        @(negedge hit);
        repeat (2000) @(posedge clk);
        #1 rst_n = 1'b1;
        wait_done(700, finished);
        check("reset mid-test: next test completes",
              finished && count == healthy_count && pass === 1'b1);
        end_test();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a stuck sequence still ends the run
    initial begin
        #2000000;
        $display("failures = %0d", failures + 1);
        $display("testbench timed out");
        $fatal(1);
    end

endmodule
