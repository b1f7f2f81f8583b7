// ============================================================================
// selftest.sv       injection self-test and width counter
// ============================================================================

`timescale 1ns / 1ps

module selftest (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       hit,
    input  logic [7:0] win_lo,
    input  logic [7:0] win_hi,
    output logic       strobe,
    output logic [7:0] count,
    output logic       done,
    output logic       pass
);

    localparam logic [7:0] COUNT_MAX  = 8'd255;
    localparam logic [7:0] LEAD_TIME  = 8'd16;
    localparam logic [7:0] HIT_WAIT   = 8'd255;

    typedef enum logic [2:0] {
        IDLE,
        LEAD,
        ARMED,
        COUNTING,
        TRAIL,
        HOLD
    } state_t;

    state_t     state;
    logic [7:0] timer;
    logic [1:0] test_sync;
    logic [1:0] hit_sync;

    // ------------------------------------------------------------------------
    // input synchronisers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sync <= 2'b00;
            hit_sync  <= 2'b00;
        end else begin
            test_sync <= {test_sync[0], test_en};
            hit_sync  <= {hit_sync[0], hit};
        end
    end

    wire test_on = test_sync[1];
    wire hit_on  = hit_sync[1];

    // ------------------------------------------------------------------------
    // test sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            timer  <= 8'd0;
            strobe <= 1'b0;
            count  <= 8'd0;
            done   <= 1'b0;
            pass   <= 1'b0;
        end else if (!test_on) begin
            state  <= IDLE;
            timer  <= 8'd0;
            strobe <= 1'b0;
            count  <= 8'd0;
            done   <= 1'b0;
            pass   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    count <= 8'd0;
                    done  <= 1'b0;
                    pass  <= 1'b0;
                    timer <= 8'd0;
                    state <= LEAD;
                end

                LEAD: begin
                    if (timer == LEAD_TIME - 8'd1) begin
                        strobe <= 1'b1;
                        timer  <= 8'd0;
                        state  <= ARMED;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                // a dead channel ends the test with PASS low
                ARMED: begin
                    if (hit_on) begin
                        count <= 8'd1;
                        state <= COUNTING;
                    end else if (timer == HIT_WAIT) begin
                        done  <= 1'b1;
                        timer <= 8'd0;
                        state <= TRAIL;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                // a saturated count never passes
                COUNTING: begin
                    if (!hit_on) begin
                        done  <= 1'b1;
                        pass  <= (count >= win_lo) && (count <= win_hi) && (count != COUNT_MAX);
                        timer <= 8'd0;
                        state <= TRAIL;
                    end else if (count == COUNT_MAX) begin
                        done  <= 1'b1;
                        timer <= 8'd0;
                        state <= TRAIL;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                // STROBE falls after 16 cycles, so the reverse step lands while nothing counts
                TRAIL: begin
                    if (timer == LEAD_TIME - 8'd1) begin
                        strobe <= 1'b0;
                        state  <= HOLD;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                HOLD: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
