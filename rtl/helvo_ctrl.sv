// ============================================================================
// helvo_ctrl.sv : ADPLL loop logic on the reference clock
// ============================================================================

module helvo_ctrl #(
    parameter logic [2:0]  PRESET_BAND   = 3'd4,
    parameter logic [5:0]  PRESET_COARSE = 6'd32,
    parameter logic [5:0]  PRESET_FINE   = 6'd16,
    parameter logic [2:0]  N_DIV         = 3'd6,
    parameter logic [31:0] DIV_WORDS     = 32'h64_83_11_04,
    parameter int          RUN_DELAY     = 8
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        bb_late,
    output logic        dco_en,
    output logic        div_run,
    output logic        out_run,
    output logic [2:0]  n_div,
    output logic [2:0]  band,
    output logic [5:0]  coarse,
    output logic [31:0] fine,
    output logic        prop,
    output logic        lock,
    output logic        lost,
    output logic        cal_fail,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    input  logic [1:0]  level_sync,
    output logic [31:0] div_words
);

    // ------------------------------------------------------------ constants
    localparam int FRAC_BITS      = 8;
    localparam int ONE            = 1 << FRAC_BITS;
    localparam int INTEGRAL_MAX   = 32 * ONE;
    localparam int INTEGRAL_START = int'(PRESET_FINE) * ONE;
    localparam int CARRY_RATIO    = 16;
    localparam int KI_TRACK       = ONE / 32;
    // With the preset code within a fine step the integral has little to
    // acquire, and a faster integral overshot by 160 ps in the transistor
    // loop at tt. The acquisition gear therefore raises Kp alone.
    localparam int KI_ACQUIRE     = KI_TRACK;
    localparam int KP_ACQUIRE     = 2;
    localparam int CARRY_LOW      = 2;
    localparam int CARRY_HIGH     = 30;
    localparam int CARRY_LOW_ACQ  = 4;
    localparam int CARRY_HIGH_ACQ = 28;
    localparam int SIGN_CHANGES   = 16;
    localparam int CARRY_HOLD     = 64;
    localparam int RUN_COUNT_BITS = $clog2(RUN_DELAY + 1) + 1;

    // ------------------------------------------------------------ static outputs
    assign n_div     = N_DIV;
    assign div_words = DIV_WORDS;
    assign lock      = 1'b0;
    assign lost      = 1'b0;
    assign cal_fail  = 1'b0;
    assign reg_rdata = 8'd0;

    // ------------------------------------------------------------ reset synchroniser
    logic reset_meta, reset_done;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_done <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_done <= reset_meta;
        end

    // The start-up sequencer is not built yet, so the bias and ring stay powered
    // through reset. The bias line takes about a microsecond to charge, and a
    // loop that restarts from preset codes must not wait for it.
    assign dco_en = 1'b1;

    // ------------------------------------------------------------ start-up sequence
    // The loop is armed one full reference cycle after div_run rises, so the
    // first decision belongs to the first divided edge and not to the restart.
    logic [RUN_COUNT_BITS-1:0]run_count;
    logic                     loop_armed;

    always_ff @(posedge clk_ref or negedge reset_done)
        if (!reset_done) begin
            run_count  <= '0;
            div_run    <= 1'b0;
            loop_armed <= 1'b0;
            out_run    <= 1'b0;
        end else begin
            if (run_count != RUN_COUNT_BITS'(RUN_DELAY))
                run_count <= run_count + 1'b1;
            if (run_count == RUN_COUNT_BITS'(RUN_DELAY - 1))
                div_run <= 1'b1;
            loop_armed <= div_run;
            out_run    <= div_run;
        end

    // ------------------------------------------------------------ loop state
    logic [13:0]              integral;
    logic [FRAC_BITS-1:0]     dsm_accum;
    logic                     previous_decision;
    logic                     have_previous;
    logic [4:0]               sign_changes;
    logic [6:0]               carry_hold;
    logic [5:0]               fine_code;

    // ------------------------------------------------------------ next state
    logic                     acquire;
    logic signed [15:0]       integral_step;
    logic signed [15:0]       integral_sum;
    logic signed [15:0]       integral_next;
    logic [5:0]               integer_part;
    logic                     carry_up;
    logic                     carry_down;
    logic [FRAC_BITS:0]       dsm_sum;
    logic signed [7:0]        code_sum;
    logic [5:0]               fine_next;
    logic                     prop_next;

    always_comb begin
        acquire = (sign_changes < 5'(SIGN_CHANGES)) || (carry_hold != 0);

        // integral path
        integral_step = acquire ? 16'(KI_ACQUIRE) : 16'(KI_TRACK);
        integral_sum  = bb_late ? $signed({2'b00, integral}) + integral_step
                                : $signed({2'b00, integral}) - integral_step;
        if (integral_sum < 0)
            integral_sum = '0;
        else if (integral_sum > 16'(INTEGRAL_MAX))
            integral_sum = 16'(INTEGRAL_MAX);

        // carries, clamped at the coarse ends
        integer_part = integral_sum[13:FRAC_BITS];
        carry_up   = (integer_part >= (acquire ? 6'(CARRY_HIGH_ACQ) : 6'(CARRY_HIGH)))
                     && coarse != 6'd63;
        carry_down = (integer_part <= (acquire ? 6'(CARRY_LOW_ACQ) : 6'(CARRY_LOW)))
                     && coarse != 6'd0;
        integral_next = integral_sum;
        if (carry_up)
            integral_next = integral_sum - 16'(CARRY_RATIO * ONE);
        else if (carry_down)
            integral_next = integral_sum + 16'(CARRY_RATIO * ONE);

        // first-order delta-sigma on the fraction
        dsm_sum = {1'b0, dsm_accum} + {1'b0, integral_next[FRAC_BITS-1:0]};

        // proportional path
        // The acquisition gear swings the fine code by two units either way and
        // holds the half-weight unit on. In a discrete-time estimate of this
        // filter, one unit either way took 60 to 120 cycles to settle a
        // 500 ps error and two units 35 to 55.
        code_sum = 8'(integral_next[13:FRAC_BITS]) + 8'(dsm_sum[FRAC_BITS]);
        if (acquire) begin
            code_sum  = bb_late ? code_sum + 8'(KP_ACQUIRE) : code_sum - 8'(KP_ACQUIRE);
            prop_next = 1'b1;
        end else begin
            prop_next = bb_late;
        end
        if (code_sum < 0)
            fine_next = 6'd0;
        else if (code_sum > 32)
            fine_next = 6'd32;
        else
            fine_next = code_sum[5:0];
    end

    // ------------------------------------------------------------ fine loop
    // Decision and code load share the falling edge of clk_ref. Registering
    // the decision on the next rising edge would add a cycle of latency and
    // triple the limit cycle.
    always_ff @(negedge clk_ref or negedge reset_done)
        if (!reset_done) begin
            integral          <= 14'(INTEGRAL_START);
            dsm_accum         <= '0;
            fine_code         <= 6'(PRESET_FINE);
            prop              <= 1'b0;
            band              <= PRESET_BAND;
            coarse            <= PRESET_COARSE;
            previous_decision <= 1'b0;
            have_previous     <= 1'b0;
            sign_changes      <= '0;
            carry_hold        <= '0;
        end else if (loop_armed) begin
            integral          <= integral_next[13:0];
            dsm_accum         <= dsm_sum[FRAC_BITS-1:0];
            fine_code         <= fine_next;
            prop              <= prop_next;
            previous_decision <= bb_late;
            have_previous     <= 1'b1;

            if (have_previous && bb_late != previous_decision
                && sign_changes < 5'(SIGN_CHANGES))
                sign_changes <= sign_changes + 1'b1;

            if (carry_up) begin
                coarse     <= coarse + 1'b1;
                carry_hold <= 7'(CARRY_HOLD);
            end else if (carry_down) begin
                coarse     <= coarse - 1'b1;
                carry_hold <= 7'(CARRY_HOLD);
            end else if (carry_hold != 0) begin
                carry_hold <= carry_hold - 1'b1;
            end
        end

    // ------------------------------------------------------------ thermometer code
    always_comb
        for (int i = 0; i < 32; i++)
            fine[i] = (i < fine_code);

endmodule
