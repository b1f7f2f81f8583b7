// ============================================================================
// goslope.sv        real-number model of the readout channel
// ============================================================================

`timescale 1ns / 1ps

// The defaults are the model bench's block fits at tt on commit 206146d. The
// model bench writes each corner's own fits and passes them in as parameters.

module goslope_model #(
    // csa
    parameter real CF_F             = 0.426e-12,  // feedback capacitor, F
    parameter real TAU_F_NS         = 3.96,       // Rf Cf, ns
    parameter real TAU_CSA_NS       = 3.96,       // loop rise, ns

    // shaper and holder
    parameter real G_SHAPER         = 4.56,       // OUT_SH swing per CSA swing, V/V
    parameter real TAU_1_NS         = 5.06,       // first pole, ns
    parameter real TAU_2_NS         = 5.05,       // second pole, ns
    parameter real TAU_HOLD_NS      = 4740.0,     // baseline holder, ns
    parameter real VBL_V            = 1.0,        // baseline, V

    // disc
    parameter real THR_V            = 0.9785,     // THR pin, V
    parameter real DISC_OFFSET_V    = -0.0002,    // centre of the two levels above THR, V
    parameter real HYST_V           = 0.0030,     // hysteresis, V
    parameter real T_DISC_NS        = 3.69,       // delay after the firing level, ns

    // wilkinson and its control
    parameter real T_OUT_NS         = 0.46,       // DISC to OUT rising, ns
    parameter real T_ARM_NS         = 0.43,       // DISC to the window opening, ns
    parameter real WINDOW_NS        = 40.6,       // integration window, ns
    parameter real K_VI_PER_NS      = 0.0348,     // C_W rise per V ns of VBL - OUT_SH, 1/ns
    parameter real V_PEDESTAL_V     = 0.0189,     // C_W lift of a window with no signal, V
    parameter real RUNDOWN_V_PER_NS = 0.000909,   // C_W fall in the rundown, V/ns
    parameter real V_TRIP_V         = -0.0279,    // C_W at the comparator's edge, from the clamp, V
    parameter real T_CMP_NS         = 0.39,       // comparator edge to OUT falling, ns

    // inject
    parameter real C_INJ_F          = 105.1e-15,  // injection capacitor, F
    parameter real STEP_V           = 1.0,        // INJ_HI - INJ_LO, V
    parameter real T_EDGE_NS        = 0.09,       // driver edge, ns

    parameter real STEP_NS          = 0.02        // integration step, ns
) (
    input  real  i_in,          // detector current into IN, A, positive for a hit
    input  logic test_en,
    input  logic strobe,
    output logic out,
    output real  out_sh,        // V
    output real  v_cw           // C_W above its clamp level, V
);

    localparam real NS = 1.0e-9;

    real  v_step;               // ideal CSA output, Q/Cf decaying with Rf Cf
    real  v_csa;                // CSA output above its idle level
    real  s1, s2;               // shaper poles
    real  hold;                 // holder correction at OUT_SH
    real  i_inj;                // injection current into IN
    logic disc_level;
    logic disc;
    logic window;
    logic rundown;
    logic armed;

    initial begin
        v_step     = 0.0;
        v_csa      = 0.0;
        s1         = 0.0;
        s2         = 0.0;
        hold       = 0.0;
        i_inj      = 0.0;
        out_sh     = VBL_V;
        v_cw       = 0.0;
        disc_level = 1'b0;
        window     = 1'b0;
        rundown    = 1'b0;
        armed      = 1'b1;
        out        = 1'b0;
    end

    // ------------------------------------------------------------------------
    // inject: C_inj times the step, over the driver's edge
    // ------------------------------------------------------------------------

    always @(posedge strobe) if (test_en) begin
        i_inj = C_INJ_F * STEP_V / (T_EDGE_NS * NS);
        #(T_EDGE_NS) i_inj = 0.0;
    end

    always @(negedge strobe) if (test_en) begin
        i_inj = -C_INJ_F * STEP_V / (T_EDGE_NS * NS);
        #(T_EDGE_NS) i_inj = 0.0;
    end

    // ------------------------------------------------------------------------
    // csa, shaper, holder, disc and C_W
    // ------------------------------------------------------------------------
    //   dv_step/dt = i / Cf - v_step / (Rf Cf)
    //   dv_csa/dt  = (v_step - v_csa) / tau_csa
    //   ds1/dt     = (G v_csa - s1) / tau_1
    //   ds2/dt     = (s1 - s2) / tau_2
    //   out_sh     = VBL - s2 + hold,   dhold/dt = (VBL - out_sh) / tau_hold
    //   dv_cw/dt   = K_VI (VBL - out_sh) in the window, -I_rd / C_W in the rundown

    always #(STEP_NS) begin
        v_step = v_step + STEP_NS * ((i_in + i_inj) * NS / CF_F - v_step / TAU_F_NS);
        v_csa  = v_csa  + STEP_NS * (v_step - v_csa) / TAU_CSA_NS;
        s1     = s1     + STEP_NS * (G_SHAPER * v_csa - s1) / TAU_1_NS;
        s2     = s2     + STEP_NS * (s1 - s2) / TAU_2_NS;
        out_sh = VBL_V - s2 + hold;
        hold   = hold   + STEP_NS * (VBL_V - out_sh) / TAU_HOLD_NS;

        if (!disc_level && out_sh < THR_V - DISC_OFFSET_V - HYST_V / 2.0)
            disc_level = 1'b1;
        else if (disc_level && out_sh > THR_V - DISC_OFFSET_V + HYST_V / 2.0)
            disc_level = 1'b0;

        if (window)
            v_cw = v_cw + STEP_NS * K_VI_PER_NS * (VBL_V - out_sh);
        else if (rundown && v_cw > V_TRIP_V)
            v_cw = v_cw - STEP_NS * RUNDOWN_V_PER_NS;
    end

    assign #(T_DISC_NS) disc = disc_level;

    // ------------------------------------------------------------------------
    // wilk_ctrl: one window a hit, OUT until the rundown ends, then re-arm
    // ------------------------------------------------------------------------

    always @(posedge disc) if (armed) begin
        armed = 1'b0;
        out <= #(T_OUT_NS) 1'b1;
        #(T_ARM_NS) window = 1'b1;
        v_cw = v_cw + V_PEDESTAL_V;
        #(WINDOW_NS) window = 1'b0;
        rundown = 1'b1;
        wait (v_cw <= V_TRIP_V);
        #(T_CMP_NS);
        rundown = 1'b0;
        out     = 1'b0;
        v_cw    = 0.0;
        wait (!disc);
        armed   = 1'b1;
    end

endmodule
