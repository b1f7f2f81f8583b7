// ============================================================================
// goslope.sv        real-number model of the readout channel
// ============================================================================

`timescale 1ns / 1ps

// The defaults are the model bench's block fits at tt on commit 3cc5dfd. The
// model bench writes each corner's own fits and passes them in as parameters.

module goslope_model #(
    // csa
    parameter real CF_F             = 0.399e-12,  // feedback capacitor, F
    parameter real TAU_F_NS         = 3.933,      // Rf Cf, ns
    parameter real TAU_CSA_NS       = 3.934,      // loop rise, ns
    parameter real V_CSA_MAX_V      = 1.028,      // CSA output swing at its upper limit, V

    // shaper and holder
    parameter real G_SHAPER         = 4.272,      // OUT_SH swing per CSA swing, V/V
    parameter real TAU_1_NS         = 4.633,      // first pole, ns
    parameter real TAU_2_NS         = 4.65,       // second pole, ns
    parameter real TAU_HOLD_NS      = 4686.7,     // baseline holder, ns
    parameter real VBL_V            = 1.0,        // baseline, V
    parameter real A_OUT            = 0.849,      // OUT_SH swing per amplifier output swing, V/V
    parameter real V_AMP_LOW_V      = -0.0006,    // amplifier output at its lower limit, V
    parameter real STORED_MAX_V     = 2.887,      // most the summing node holds, at OUT_SH scale, V

    // overload restore
    parameter real V_FLAG_V         = 0.3,        // amplifier output that sets the flag, V
    parameter real T_RESTORE_NS     = 297.7,      // reset transconductor on time, ns
    parameter real TAU_RESET_NS     = 112.1,      // OUT_SH settling with the reset on, ns
    parameter real SLEW_RESET_V_NS  = 0.003753,   // amplifier output slew with the reset on, V/ns

    // disc
    parameter real THR_V            = 0.9785,     // THR pin, V
    parameter real DISC_OFFSET_V    = -0.0001856, // centre of the two levels above THR, V
    parameter real HYST_V           = 0.003046,   // hysteresis, V
    parameter real T_DISC_NS        = 3.677,      // delay after the firing level, ns

    // wilkinson and its control
    parameter real T_OUT_NS         = 0.4563,     // DISC to OUT rising, ns
    parameter real T_ARM_NS         = 0.4282,     // DISC to the window opening, ns
    parameter real WINDOW_NS        = 40.56,      // integration window, ns
    parameter real K_VI_PER_NS      = 0.03493,    // C_W rise per V ns of VBL - OUT_SH, 1/ns
    parameter real V_PEDESTAL_V     = 0.01591,    // C_W lift of a window with no signal, V
    parameter real V_CW_MAX_V       = 0.9281,     // C_W above its clamp at its upper limit, V
    parameter real RUNDOWN_V_PER_NS = 0.0009053,  // C_W fall in the rundown, V/ns
    parameter real V_TRIP_V         = -0.0279,    // C_W at the comparator's edge, from the clamp, V
    parameter real T_CMP_NS         = 0.3948,     // comparator edge to OUT falling, ns

    // inject
    parameter real C_INJ_F          = 105.1e-15,  // injection capacitor, F
    parameter real STEP_V           = 1.0,        // INJ_HI - INJ_LO, V
    parameter real T_EDGE_NS        = 0.09293,    // driver edge, ns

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
    real  u;                    // input network output, linear
    real  u_last;
    real  s1, s2;               // amplifier swing at OUT_SH scale, then the output pole
    real  stored;               // held on the summing node while the amplifier is at its limit
    real  s1_max;
    real  back;                 // stored charge given back this step
    real  v_clip;               // CSA output at its limit
    real  pull;                 // reset transconductor's step
    real  hold;                 // holder correction at OUT_SH
    real  i_inj;                // injection current into IN
    logic disc_level;
    logic disc;
    logic window;
    logic rundown;
    logic armed;
    logic flag;                 // overload seen since the last restore
    logic closed;               // a window has closed since the flag was set
    logic restoring;
    realtime restore_end;

    initial begin
        v_step     = 0.0;
        v_csa      = 0.0;
        u          = 0.0;
        s1         = 0.0;
        s2         = 0.0;
        stored     = 0.0;
        s1_max     = (VBL_V - V_AMP_LOW_V) * A_OUT;
        hold       = 0.0;
        i_inj      = 0.0;
        out_sh     = VBL_V;
        v_cw       = 0.0;
        disc_level = 1'b0;
        window     = 1'b0;
        rundown    = 1'b0;
        armed      = 1'b1;
        out        = 1'b0;
        flag       = 1'b0;
        closed     = 1'b0;
        restoring  = 1'b0;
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
    //   dv_step/dt = i / Cf - min(v_step, V_csa_max) / (Rf Cf)
    //   dv_csa/dt  = (min(v_step, V_csa_max) - v_csa) / tau_csa
    //   du/dt      = (G v_csa - u) / tau_1
    //   ds1/dt     = du/dt, held at the amplifier's lower limit; the summing
    //                node holds what C2 cannot take, up to STORED_MAX_V, and
    //                gives it back first as u falls. Beyond that it is lost.
    //   ds2/dt     = (s1 - s2) / tau_2
    //   out_sh     = VBL - s2 + hold,   dhold/dt = (VBL - out_sh) / tau_hold
    //   dv_cw/dt   = K_VI (VBL - out_sh) in the window, -I_rd / C_W in the rundown
    // While restoring, the reset transconductor pulls OUT_SH to VBL through s1
    // with tau_reset, slew-limited at the amplifier output.

    always #(STEP_NS) begin
        v_clip = (v_step > V_CSA_MAX_V) ? V_CSA_MAX_V : v_step;
        v_step = v_step + STEP_NS * ((i_in + i_inj) * NS / CF_F - v_clip / TAU_F_NS);
        v_csa  = v_csa  + STEP_NS * (v_clip - v_csa) / TAU_CSA_NS;
        u_last = u;
        u      = u      + STEP_NS * (G_SHAPER * v_csa - u) / TAU_1_NS;
        s1     = s1 + (u - u_last);
        if (restoring) begin
            pull = STEP_NS * (s2 - hold) / TAU_RESET_NS;
            if (pull > STEP_NS * SLEW_RESET_V_NS * A_OUT)  pull = STEP_NS * SLEW_RESET_V_NS * A_OUT;
            if (pull < -STEP_NS * SLEW_RESET_V_NS * A_OUT) pull = -STEP_NS * SLEW_RESET_V_NS * A_OUT;
            s1 = s1 - pull;
        end
        if (s1 > s1_max) begin
            stored = stored + s1 - s1_max;
            s1     = s1_max;
            if (stored > STORED_MAX_V) stored = STORED_MAX_V;
        end else if (stored > 0.0) begin
            back   = (stored < s1_max - s1) ? stored : s1_max - s1;
            stored = stored - back;
            s1     = s1 + back;
        end
        s2     = s2     + STEP_NS * (s1 - s2) / TAU_2_NS;
        out_sh = VBL_V - s2 + hold;
        hold   = hold   + STEP_NS * (VBL_V - out_sh) / TAU_HOLD_NS;

        // overload flag, restore once a window has closed and DISC is low
        if (VBL_V - s1 / A_OUT < V_FLAG_V) flag = 1'b1;
        if (flag && closed && !disc && !restoring) begin
            restoring   = 1'b1;
            restore_end = $realtime + T_RESTORE_NS;
        end
        if (restoring && $realtime >= restore_end) begin
            restoring = 1'b0;
            flag      = 1'b0;
            closed    = 1'b0;
        end

        if (!disc_level && out_sh < THR_V - DISC_OFFSET_V - HYST_V / 2.0)
            disc_level = 1'b1;
        else if (disc_level && out_sh > THR_V - DISC_OFFSET_V + HYST_V / 2.0)
            disc_level = 1'b0;

        if (window)
            v_cw = v_cw + STEP_NS * K_VI_PER_NS * (VBL_V - out_sh);
        if (v_cw > V_CW_MAX_V)
            v_cw = V_CW_MAX_V;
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
        closed  = flag;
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
