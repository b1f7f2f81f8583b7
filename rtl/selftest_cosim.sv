// ============================================================================
// selftest_cosim.sv  selftest with packed ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module selftest_cosim (
    input  logic [19:0] digital_in,
    output logic [10:0] digital_out
);

    logic [7:0] count;
    logic       strobe;
    logic       done;
    logic       pass;

    logic       clk;
    logic       rst_n;
    logic       test_en;
    logic       hit;
    logic [7:0] win_lo;
    logic [7:0] win_hi;

    // d_cosim fills the vector from its first listed node down, so bit 19 is CLK
    assign {clk, rst_n, test_en, hit, win_lo, win_hi} = digital_in;
    assign digital_out = {strobe, count, done, pass};

    selftest core (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .hit     (hit),
        .win_lo  (win_lo),
        .win_hi  (win_hi),
        .strobe  (strobe),
        .count   (count),
        .done    (done),
        .pass    (pass)
    );

endmodule
