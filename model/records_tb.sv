// ============================================================================
// records_tb.sv     long model runs: width line, pulse pairs, hit rate
// ============================================================================

`timescale 1ns / 1ps

module records_tb;

    localparam real PULSE_NS = 1.0;
    localparam int  HITS     = 100;
    localparam real REST_NS  = 20000.0;

    real     i_in = 0.0;
    real     out_sh;
    real     v_cw;
    logic    out;
    realtime rise_at;
    real     last_width;
    int      widths_seen = 0;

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

    bit  collecting = 1'b0;
    real collected[$];

    always @(negedge out) begin
        last_width = $realtime - rise_at;
        widths_seen++;
        if (collecting) collected.push_back(last_width);
    end

    task automatic deposit(input real charge_fc);
        i_in = charge_fc * 1.0e-15 / (PULSE_NS * 1.0e-9);
        #(PULSE_NS) i_in = 0.0;
    endtask

    // one hit after a long rest, its width or -1 when OUT does not fire
    task automatic single(input real charge_fc, output real width);
        int earlier;
        #(REST_NS);
        earlier = widths_seen;
        deposit(charge_fc);
        #(1500.0);
        width = (widths_seen == earlier + 1) ? last_width : -1.0;
    endtask

    // ------------------------------------------------------------------------
    // width against charge, end-point line through 20 and 200 fC
    // ------------------------------------------------------------------------

    real charges[] = '{5, 10, 15, 20, 30, 50, 70, 100, 140, 200, 250, 300, 350, 400};
    real widths[$];

    task automatic width_line;
        real width, w20, w200, slope, line;
        foreach (charges[i]) begin
            single(charges[i], width);
            widths.push_back(width);
            if (charges[i] == 20)  w20  = width;
            if (charges[i] == 200) w200 = width;
        end
        slope = (w200 - w20) / 180.0;
        $display("line: slope = %.4f ns/fC", slope);
        foreach (charges[i]) begin
            if (widths[i] < 0) begin
                $display("line: %5.0f fC  no width", charges[i]);
            end else begin
                line = w20 + slope * (charges[i] - 20.0);
                $display("line: %5.0f fC  width %8.2f ns  deviation %7.3f %% of the 200 fC width",
                         charges[i], widths[i], (widths[i] - line) / w200 * 100.0);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // second 200 fC width against the spacing of the pair
    // ------------------------------------------------------------------------

    real spacings[] = '{200, 300, 400, 500, 700, 1000, 1500, 2000, 3000, 5000};

    // OUT is not retriggered, so a second hit inside the first width gives none
    task automatic pulse_pairs;
        real     alone, second;
        realtime second_at;
        single(200.0, alone);
        $display("pairs: single 200 fC width %.2f ns", alone);
        foreach (spacings[i]) begin
            #(REST_NS);
            deposit(200.0);
            #(spacings[i] - PULSE_NS);
            second_at = $realtime;
            deposit(200.0);
            #(1500.0);
            if (rise_at >= second_at) begin
                second = last_width;
                $display("pairs: spacing %6.0f ns  second width %8.2f ns  change %7.3f %%",
                         spacings[i], second, (second - alone) / alone * 100.0);
            end else begin
                $display("pairs: spacing %6.0f ns  second hit gives no width", spacings[i]);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // 100 fC width against its delay after a 2 pC hit
    // ------------------------------------------------------------------------

    real delays[] = '{500, 700, 1000, 1500, 2000, 3000, 5000, 10000, 20000};

    task automatic after_overload;
        real     alone, width;
        realtime hit_at;
        int      overload_widths;
        single(100.0, alone);
        $display("overload: single 100 fC width %.2f ns", alone);
        foreach (delays[i]) begin
            #(REST_NS);
            overload_widths = widths_seen;
            deposit(2000.0);
            #(delays[i] - PULSE_NS);
            overload_widths = widths_seen - overload_widths;
            hit_at = $realtime;
            deposit(100.0);
            #(1500.0);
            if (rise_at >= hit_at) begin
                width = last_width;
                $display("overload: delay %6.0f ns  2 pC widths before %0d  width %8.2f ns  change %7.3f %%",
                         delays[i], overload_widths, width, (width - alone) / alone * 100.0);
            end else begin
                $display("overload: delay %6.0f ns  2 pC widths before %0d  no width", delays[i],
                         overload_widths);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // 100 fC hits at random times, fixed seed
    // ------------------------------------------------------------------------

    localparam real PILE_NS = 60.0;

    real rates_khz[] = '{100, 300, 1000};
    real bins_ns[]   = '{0, 1000, 3000, 10000};

    realtime hits_at[$];
    real     spacing_of[$];
    int      piled_of[$];
    int      trigger;
    int      piled;

    // The hit that starts a width is the last one before its rising edge. A
    // width is piled up when another hit lands within PILE_NS before that hit
    // or after the rising edge, while the window still integrates its charge.
    always @(negedge out) if (collecting) begin
        trigger = -1;
        piled   = 0;
        foreach (hits_at[n]) begin
            if (hits_at[n] <= rise_at) trigger = n;
            else if (hits_at[n] < rise_at + PILE_NS) piled = 1;
        end
        if (trigger > 0 && hits_at[trigger] - hits_at[trigger - 1] < PILE_NS) piled = 1;
        spacing_of.push_back(trigger > 0 ? hits_at[trigger] - hits_at[trigger - 1] : 1.0e9);
        piled_of.push_back(piled);
    end

    function automatic bit chosen(int n, real low, real high, bit clean_only);
        return spacing_of[n] >= low && spacing_of[n] < high && (!clean_only || piled_of[n] == 0);
    endfunction

    task automatic spread(input real low, input real high, input bit clean_only);
        real mean, sigma;
        int  count;
        count = 0;
        mean  = 0.0;
        foreach (collected[n]) if (chosen(n, low, high, clean_only)) begin
            count++;
            mean += collected[n];
        end
        mean  = count > 0 ? mean / count : 0.0;
        sigma = 0.0;
        foreach (collected[n]) if (chosen(n, low, high, clean_only)) sigma += (collected[n] - mean) ** 2;
        sigma = count > 1 ? $sqrt(sigma / (count - 1)) : 0.0;
        if (clean_only)
            $display("rate:   not piled up                 %3d widths  mean %8.2f ns  sigma %6.2f ns",
                     count, mean, sigma);
        else
            $display("rate:   spacing %6.0f to %7.0f ns  %3d widths  mean %8.2f ns  sigma %6.2f ns",
                     low, high, count, mean, sigma);
    endtask

    // A hit that lands while OUT is high is lost, so the share of hits that
    // give a width shows the dead time.
    task automatic hit_rate;
        real alone, gap, mean, sigma, widest, widest_spacing;
        int  seed, widest_piled, piled_count;
        single(100.0, alone);
        $display("rate: single 100 fC width %.2f ns", alone);
        foreach (rates_khz[i]) begin
            seed = 1;
            #(REST_NS);
            collected.delete();
            hits_at.delete();
            spacing_of.delete();
            piled_of.delete();
            collecting = 1'b1;
            for (int n = 0; n < HITS; n++) begin
                gap = $dist_exponential(seed, 1000000) / rates_khz[i];
                #(gap);
                hits_at.push_back($realtime);
                fork deposit(100.0); join_none
            end
            #(1500.0);
            collecting = 1'b0;
            mean = 0.0;
            foreach (collected[n]) mean += collected[n] / collected.size();
            sigma = 0.0;
            foreach (collected[n]) sigma += (collected[n] - mean) ** 2 / (collected.size() - 1);
            $display("rate: %6.0f kHz  %0d of %0d hits give a width  mean %8.2f ns (%7.3f %%)  sigma %.2f ns",
                     rates_khz[i], collected.size(), HITS, mean, (mean - alone) / alone * 100.0,
                     $sqrt(sigma));

            // spread by the spacing to the hit before, then without the
            // piled-up widths
            foreach (bins_ns[b])
                spread(bins_ns[b], (b + 1 < bins_ns.size()) ? bins_ns[b + 1] : 1.0e6, 1'b0);
            spread(0.0, 1.0e6, 1'b1);
            widest      = 0.0;
            piled_count = 0;
            foreach (collected[n]) begin
                piled_count += piled_of[n];
                if (collected[n] > widest) begin
                    widest         = collected[n];
                    widest_spacing = spacing_of[n];
                    widest_piled   = piled_of[n];
                end
            end
            $display("rate:   %0d piled up  widest %8.2f ns  spacing %8.0f ns  piled up %0d",
                     piled_count, widest, widest_spacing, widest_piled);
        end
    endtask

    initial begin
        width_line();
        pulse_pairs();
        after_overload();
        hit_rate();
        $finish;
    end

endmodule
