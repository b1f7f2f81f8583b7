// ============================================================================
// goslope_check_tb.sv   model width at one charge, for the model bench
// ============================================================================

`timescale 1ns / 1ps

module goslope_check_tb;

    localparam real CHARGE_F  = `CHARGE_FC * 1.0e-15;
    localparam real PULSE_NS  = 1.0;
    localparam real HIT_AT_NS = 100.0;

    real      i_in = 0.0;
    real      out_sh;
    real      v_cw;
    logic     out;
    realtime  rise_at;
    int       edges = 0;

    goslope_model #(
`include "model_params.svh"
    ) dut (
        .i_in    (i_in),
        .test_en (1'b0),
        .strobe  (1'b0),
        .out     (out),
        .out_sh  (out_sh),
        .v_cw    (v_cw)
    );

    always @(posedge out) rise_at = $realtime;

    always @(negedge out) begin
        edges++;
        $display("model_width_ns = %.4f", $realtime - rise_at);
    end

    initial begin
        #(HIT_AT_NS) i_in = CHARGE_F / (PULSE_NS * 1.0e-9);
        #(PULSE_NS)  i_in = 0.0;
        #(2000.0);
        if (edges != 1) $display("model check: OUT fell %0d times", edges);
        $finish;
    end

endmodule
