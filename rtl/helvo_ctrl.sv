// ============================================================================
// helvo_ctrl.sv : ADPLL loop logic on the reference clock
// ============================================================================

module helvo_ctrl #(
    parameter logic [2:0]  PRESET_BAND     = 3'd4,
    parameter logic [5:0]  PRESET_COARSE   = 6'd32,
    parameter logic [5:0]  PRESET_FINE     = 6'd16,
    parameter int          PRESET_INTEGRAL = int'(PRESET_FINE) * 256,
    parameter logic [7:0]  PRESET_DSM      = 8'd0,
    parameter bit          PRESET_LOCKED   = 1'b0,
    parameter logic [2:0]  N_DIV           = 3'd6,
    parameter logic [31:0] DIV_WORDS       = 32'h64_83_11_04,
    parameter int          RUN_DELAY       = 8,
    parameter int          GEAR_CYCLES     = 48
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
    localparam int CARRY_RATIO    = 16;
    localparam int KI_TRACK       = ONE / 32;
    localparam int KI_ACQUIRE     = ONE / 4;
    localparam int KP_ACQUIRE     = 4;
    localparam int CARRY_LOW      = 2;
    localparam int CARRY_HIGH     = 30;
    localparam int CARRY_LOW_ACQ  = 4;
    localparam int CARRY_HIGH_ACQ = 28;
    localparam int LOCK_CYCLES    = 64;
    localparam int QUIET_RUN      = 6;
    localparam int LOST_RUN       = 64;
    localparam int RUN_COUNT_BITS = $clog2(RUN_DELAY + 1) + 1;

    if (PRESET_INTEGRAL < 0 || PRESET_INTEGRAL > INTEGRAL_MAX)
        $fatal(1, "PRESET_INTEGRAL must lie within 0 to 32 units");
    if (GEAR_CYCLES < 1 || GEAR_CYCLES > 127)
        $fatal(1, "GEAR_CYCLES must lie within 1 to 127");

    // ------------------------------------------------------------ static outputs
    assign n_div     = N_DIV;
    assign div_words = DIV_WORDS;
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
    // The rotator and router clock wait for lock, unless the logic starts in it.
    logic [RUN_COUNT_BITS-1:0] run_count;
    logic                      loop_armed;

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
            out_run    <= PRESET_LOCKED ? div_run : (out_run | lock);
        end

    // ------------------------------------------------------------ loop state
    logic [13:0]          integral;
    logic [FRAC_BITS-1:0] dsm_accum;
    logic [5:0]           fine_code;
    logic                 previous_decision;
    logic                 have_previous;
    logic                 acquire;
    logic [6:0]           gear_count;
    logic [6:0]           run_length;
    logic [6:0]           quiet_count;

    // ------------------------------------------------------------ next state
    logic                 sign_change;
    logic signed [15:0]   integral_step;
    logic signed [15:0]   integral_sum;
    logic signed [15:0]   integral_next;
    logic [5:0]           integer_part;
    logic                 carry_up;
    logic                 carry_down;
    logic [FRAC_BITS:0]   dsm_sum;
    logic signed [7:0]    code_sum;
    logic [5:0]           fine_next;
    logic [6:0]           run_next;
    logic                 word_at_end;

    always_comb begin
        sign_change = have_previous && bb_late != previous_decision;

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
        // The half-weight unit follows the decision in both gears, so the code
        // keeps its centre when the gear changes.
        code_sum = 8'(integral_next[13:FRAC_BITS]) + 8'(dsm_sum[FRAC_BITS]);
        if (acquire)
            code_sum = bb_late ? code_sum + 8'(KP_ACQUIRE) : code_sum - 8'(KP_ACQUIRE);
        if (code_sum < 0)
            fine_next = 6'd0;
        else if (code_sum > 32)
            fine_next = 6'd32;
        else
            fine_next = code_sum[5:0];

        // run of equal decisions, saturating
        if (!have_previous || sign_change)
            run_next = 7'd1;
        else if (run_length != 7'(LOST_RUN))
            run_next = run_length + 1'b1;
        else
            run_next = run_length;

        word_at_end = {band, coarse} == 9'h000 || {band, coarse} == 9'h1ff;
    end

    // ------------------------------------------------------------ fine loop
    // Decision and code load share the falling edge of clk_ref. Registering
    // the decision on the next rising edge would add a cycle of latency and
    // triple the limit cycle.
    always_ff @(negedge clk_ref or negedge reset_done)
        if (!reset_done) begin
            integral          <= 14'(PRESET_INTEGRAL);
            dsm_accum         <= PRESET_DSM;
            fine_code         <= PRESET_FINE;
            prop              <= 1'b0;
            band              <= PRESET_BAND;
            coarse            <= PRESET_COARSE;
            previous_decision <= 1'b0;
            have_previous     <= 1'b0;
            acquire           <= !PRESET_LOCKED;
            gear_count        <= '0;
        end else if (loop_armed) begin
            integral          <= integral_next[13:0];
            dsm_accum         <= dsm_sum[FRAC_BITS-1:0];
            fine_code         <= fine_next;
            prop              <= bb_late;
            previous_decision <= bb_late;
            have_previous     <= 1'b1;

            if (carry_up)
                coarse <= coarse + 1'b1;
            else if (carry_down)
                coarse <= coarse - 1'b1;

            // A run longer than the limit cycle's means the phase is still
            // slewing, so the hand-over count starts again.
            if (carry_up || carry_down) begin
                acquire    <= 1'b1;
                gear_count <= '0;
            end else if (acquire) begin
                if (run_next > 7'(QUIET_RUN))
                    gear_count <= '0;
                else if (gear_count == 7'(GEAR_CYCLES - 1))
                    acquire <= 1'b0;
                else
                    gear_count <= gear_count + 1'b1;
            end
        end

    // ------------------------------------------------------------ lock detector
    // Lock is counted in the tracking gear only, because the acquisition's
    // proportional step keeps the runs short while the integral is still far
    // from the target.
    always_ff @(negedge clk_ref or negedge reset_done)
        if (!reset_done) begin
            run_length  <= '0;
            quiet_count <= '0;
            lock        <= PRESET_LOCKED;
            lost        <= 1'b0;
        end else if (loop_armed) begin
            run_length <= run_next;

            if (acquire || run_next > 7'(QUIET_RUN))
                quiet_count <= '0;
            else if (quiet_count != 7'(LOCK_CYCLES))
                quiet_count <= quiet_count + 1'b1;

            if (lock && (run_next == 7'(LOST_RUN) || word_at_end)) begin
                lock        <= 1'b0;
                lost        <= 1'b1;
                quiet_count <= '0;
            end else if (!acquire && run_next <= 7'(QUIET_RUN)
                         && quiet_count == 7'(LOCK_CYCLES - 1)) begin
                lock <= 1'b1;
            end
        end

    // ------------------------------------------------------------ thermometer code
    always_comb
        for (int i = 0; i < 32; i++)
            fine[i] = (i < fine_code);

endmodule
