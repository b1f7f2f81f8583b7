// ============================================================================
// selftest_reset_tb.sv  reset test of the self-test logic
// ============================================================================

`timescale 1ns / 1ps

module selftest_reset_tb;

    localparam real PERIOD = 6.25;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'bx;
    logic       hit = 1'bx;
    logic [7:0] win_lo = 8'bx;
    logic [7:0] win_hi = 8'bx;
    logic       strobe;
    logic [7:0] count;
    logic       done;
    logic       pass;

    selftest dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // an output bit counts once if it is ever X or Z after the first reset edge
    logic [10:0] unknown = '0;

    task automatic sample;
        logic [10:0] outputs;
        outputs = {strobe, done, pass, count};
        for (int bit_index = 0; bit_index < 11; bit_index++)
            if (^outputs[bit_index] === 1'bx) unknown[bit_index] = 1'b1;
    endtask

    initial begin
        // inputs unknown while reset is held
        #1;
        repeat (4) begin
            @(negedge clk);
            sample();
        end

        // defined inputs after release, still idle
        test_en = 1'b0;
        hit     = 1'b0;
        win_lo  = 8'd28;
        win_hi  = 8'd34;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (40) begin
            @(negedge clk);
            sample();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
