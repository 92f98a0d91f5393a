// ============================================================================
// helvo_ctrl.sv : ADPLL loop logic on the reference clock
// ============================================================================

module helvo_ctrl #(
    parameter int          PRESET_BAND     = -1,
    parameter logic [5:0]  PRESET_COARSE   = 6'd32,
    parameter logic [5:0]  PRESET_FINE     = 6'd16,
    parameter int          PRESET_INTEGRAL = int'(PRESET_FINE) * 256,
    parameter logic [7:0]  PRESET_DSM      = 8'd0,
    parameter bit          PRESET_LOCKED   = 1'b0,
    parameter logic [2:0]  N_DIV           = 3'd6,
    parameter int          RUN_DELAY       = 8,
    parameter int          GEAR_CYCLES     = 48,
    parameter int          POWER_UP_CYCLES = 40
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
    localparam int RATIO_RESET    = 16 * ONE;
    localparam int RATIO_MIN      = 8 * ONE;
    localparam int RATIO_MAX      = 24 * ONE;
    localparam int CARRY_LOW      = 2;
    localparam int CARRY_HIGH     = 30;
    localparam int CARRY_LOW_ACQ  = 4;
    localparam int CARRY_HIGH_ACQ = 28;
    localparam int WINDOW         = 64;
    localparam int SIGN_LIMIT     = 8;
    localparam int QUIET_RUN      = 6;
    localparam int SLEW_RUN       = 24;
    localparam int MEAN_BITS      = 3;
    localparam int MEAN_FROM      = GEAR_CYCLES - (1 << MEAN_BITS);
    localparam int LOST_RUN       = 64;
    localparam int SETTLE_CYCLES  = 4;
    localparam int FRAME_SAMPLES  = 28;
    localparam int AGREE_SAMPLES  = 4;
    localparam int FRAME_LIMIT    = 64;
    localparam int FRAME_END      = FRAME_LIMIT + AGREE_SAMPLES - 1;
    localparam int FRAME_REPEATS  = 2;
    localparam int EDGE_CODES     = 8;
    localparam int EDGE_BITS      = 4;
    localparam int START_FINE     = 16;
    localparam int TRIAL_FINE     = START_FINE;
    localparam int HALF_BITS      = FRAC_BITS - 1;
    localparam int OFFSET_LIMIT   = 64 * ONE;
    localparam int LAND_LOW       = 8;
    localparam int LAND_HIGH      = 24;
    localparam int RUN_COUNT_BITS = $clog2(RUN_DELAY + 1) + 1;
    localparam bit PRESET_START   = PRESET_BAND >= 0;

    // ------------------------------------------------------------ nominal band move
    // Every band scales the whole DAC sum, a base of BASE_UNITS fine units
    // under the coarse DAC included, by 1.25. A move therefore lands where
    // the next band carries the same current, counted from the integral at
    // the tracking carry point. The landing is kept as a coarse code and an
    // integral offset, and both are corrected after each move.
    localparam int BASE_UNITS     = 3712;
    localparam int COARSE_UNITS   = 16;
    localparam int DOWN_FROM      = CARRY_LOW + 1;
    localparam int UP_FROM        = CARRY_HIGH;
    localparam int DOWN_POSITION  = (BASE_UNITS + DOWN_FROM) * 5 * ONE / 4 - BASE_UNITS * ONE;
    localparam int UP_POSITION    = (BASE_UNITS + 63 * COARSE_UNITS + UP_FROM) * 4 * ONE / 5
                                    - BASE_UNITS * ONE;
    localparam int DOWN_COARSE    = (DOWN_POSITION - START_FINE * ONE) / (COARSE_UNITS * ONE);
    localparam int UP_COARSE      = (UP_POSITION - START_FINE * ONE) / (COARSE_UNITS * ONE);
    localparam int DOWN_OFFSET    = DOWN_POSITION - DOWN_COARSE * COARSE_UNITS * ONE - DOWN_FROM * ONE;
    localparam int UP_OFFSET      = UP_POSITION - UP_COARSE * COARSE_UNITS * ONE - UP_FROM * ONE;
    localparam logic signed [15:0] DOWN_LAND_LOW  = 16'((LAND_LOW - DOWN_FROM) * ONE);
    localparam logic signed [15:0] DOWN_LAND_HIGH = 16'((LAND_HIGH - DOWN_FROM) * ONE);
    localparam logic signed [15:0] UP_LAND_LOW    = 16'((LAND_LOW - UP_FROM) * ONE);
    localparam logic signed [15:0] UP_LAND_HIGH   = 16'((LAND_HIGH - UP_FROM) * ONE);

    if (PRESET_BAND > 7)
        $fatal(1, "PRESET_BAND must lie within 0 to 7, or be -1 for a cold start");
    if (PRESET_INTEGRAL < 0 || PRESET_INTEGRAL > INTEGRAL_MAX)
        $fatal(1, "PRESET_INTEGRAL must lie within 0 to 32 units");
    if (PRESET_LOCKED && !PRESET_START)
        $fatal(1, "PRESET_LOCKED needs a preset band");
    if (GEAR_CYCLES < 8 || GEAR_CYCLES > 127)
        $fatal(1, "GEAR_CYCLES must lie within 8 to 127");
    if (POWER_UP_CYCLES < 1 || POWER_UP_CYCLES > 255)
        $fatal(1, "POWER_UP_CYCLES must lie within 1 to 255");

    // ------------------------------------------------------------ register map
    localparam logic [3:0] ADDR_ENTRY3  = 4'd3;
    localparam logic [3:0] ADDR_N       = 4'd4;
    localparam logic [3:0] ADDR_KI      = 4'd5;
    localparam logic [3:0] ADDR_KP      = 4'd6;
    localparam logic [3:0] ADDR_STATUS  = 4'd7;
    localparam logic [3:0] ADDR_RATIO   = 4'd8;
    localparam logic [3:0] ADDR_BAND    = 4'd9;
    localparam logic [3:0] ADDR_COARSE  = 4'd10;

    // ------------------------------------------------------------ gains at reset
    localparam logic [3:0] KI_TRACK_RESET   = 4'd5;
    localparam logic [3:0] KI_ACQUIRE_RESET = 4'd1;
    localparam logic [3:0] KP_ACQUIRE_RESET = 4'd8;
    localparam logic [3:0] KP_TRACK_RESET   = 4'd1;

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

    // A preset start keeps the bias and ring powered through reset, because
    // the loop restarts from its codes at once and the bias line takes about
    // a microsecond to charge.
    assign dco_en = PRESET_START ? 1'b1 : reset_done;

    // ------------------------------------------------------------ ratio entry decoding
    // Entry bits 5..0 hold n = 4R, bit 6 selects the fallback divider.
    function automatic logic entry_valid(input logic [6:0] entry);
        if (entry[6])
            return entry[2:0] == 3'd0 && entry[5:3] >= 3'd2 && entry[5:3] <= 3'd5;
        return entry[5:0] >= 6'd12 && entry[5:0] <= 6'd44;
    endfunction

    function automatic logic [7:0] entry_word(input logic [6:0] entry);
        logic [5:0]        n;
        logic              three, two;
        logic signed [6:0] d;
        n = entry[5:0];
        if (entry[6])
            return {5'b10000, n[5:3]};
        if (n <= 6'd20) begin
            three = 1'b0; two = 1'b0; d = 7'(signed'({1'b0, n})) - 7'sd16;
        end else if (n <= 6'd27) begin
            three = 1'b1; two = 1'b0; d = 7'(signed'({1'b0, n})) - 7'sd24;
        end else if (n <= 6'd40) begin
            three = 1'b0; two = 1'b1; d = 7'(signed'({1'b0, n})) - 7'sd32;
        end else begin
            three = 1'b1; two = 1'b1; d = 7'(signed'({1'b0, n})) - 7'sd48;
        end
        return {1'b0, three, two, d > 0, 4'(d < 0 ? -d : d)};
    endfunction

    // ------------------------------------------------------------ register block
    logic [6:0] entry [4];
    logic [2:0] n_register;
    logic [3:0] ki_track_shift, ki_acquire_shift, kp_acquire, kp_track;
    logic [1:0] level_history [4];
    logic [3:0] level_in_use;
    logic       refused;
    logic       status_read;
    logic       write_refused;
    logic       restart_pulse;
    logic       loss_pulse;
    logic       searching;
    logic       cal_fail_state;
    logic       acquire;
    logic [12:0] carry_ratio;

    always_comb begin
        level_in_use = 4'b0001 << level_sync;
        for (int i = 0; i < 4; i++)
            level_in_use |= 4'b0001 << level_history[i];
        write_refused = reg_we && ((reg_addr <= ADDR_ENTRY3
                                    && (level_in_use[reg_addr[1:0]] || !entry_valid(reg_wdata[6:0])))
                                   || (reg_addr == ADDR_N && reg_wdata > 8'd6));
        status_read = !reg_we && reg_addr == ADDR_STATUS;
    end

    // A read of the status register clears lost and refused at the end of its
    // cycle. An event in that same cycle stays set, so none is lost.
    always_ff @(posedge clk_ref or negedge reset_done)
        if (!reset_done) begin
            entry[0]         <= 7'h0c;
            entry[1]         <= 7'h11;
            entry[2]         <= 7'h58;
            entry[3]         <= 7'h2c;
            n_register       <= N_DIV;
            ki_track_shift   <= KI_TRACK_RESET;
            ki_acquire_shift <= KI_ACQUIRE_RESET;
            kp_acquire       <= KP_ACQUIRE_RESET;
            kp_track         <= KP_TRACK_RESET;
            for (int i = 0; i < 4; i++)
                level_history[i] <= 2'd0;
            refused          <= 1'b0;
            lost             <= 1'b0;
            restart_pulse    <= 1'b0;
        end else begin
            level_history[0] <= level_sync;
            for (int i = 1; i < 4; i++)
                level_history[i] <= level_history[i - 1];

            restart_pulse <= reg_we && reg_addr == ADDR_N && !write_refused;
            if (reg_we && !write_refused)
                case (reg_addr)
                    4'd0, 4'd1, 4'd2, 4'd3: entry[reg_addr[1:0]] <= reg_wdata[6:0];
                    ADDR_N:  n_register <= reg_wdata[2:0];
                    ADDR_KI: {ki_acquire_shift, ki_track_shift} <= reg_wdata;
                    ADDR_KP: {kp_track, kp_acquire} <= reg_wdata;
                    default: ;
                endcase

            refused <= write_refused || (refused && !status_read);
            lost    <= loss_pulse || (lost && !status_read);
        end

    always_comb begin
        for (int i = 0; i < 4; i++)
            div_words[8 * i +: 8] = entry_word(entry[i]);

        case (reg_addr)
            4'd0, 4'd1, 4'd2, 4'd3: reg_rdata = {1'b0, entry[reg_addr[1:0]]};
            ADDR_N:      reg_rdata = {5'd0, n_register};
            ADDR_KI:     reg_rdata = {ki_acquire_shift, ki_track_shift};
            ADDR_KP:     reg_rdata = {kp_track, kp_acquire};
            ADDR_STATUS: reg_rdata = {2'd0, acquire, searching, refused, cal_fail, lost, lock};
            ADDR_RATIO:  reg_rdata = carry_ratio[12:5];
            ADDR_BAND:   reg_rdata = {5'd0, band};
            ADDR_COARSE: reg_rdata = {2'd0, coarse};
            default:     reg_rdata = 8'd0;
        endcase
    end

    assign n_div    = n_register;
    assign cal_fail = cal_fail_state;

    // ------------------------------------------------------------ divider release
    // The sequencer asks for div_run on a falling edge, and the divider is
    // released on the rising edge that follows. The loop is armed one full
    // reference cycle after div_run rises, so the first decision belongs to
    // the first divided edge and not to the restart. The rotator and router
    // clock wait for lock, unless the logic starts in it, and stop while a
    // search runs. A band move keeps them running.
    logic                      div_request;
    logic                      fine_mode;
    logic [RUN_COUNT_BITS-1:0] run_count;
    logic                      loop_armed;

    always_ff @(posedge clk_ref or negedge reset_done)
        if (!reset_done) begin
            run_count  <= '0;
            div_run    <= 1'b0;
            loop_armed <= 1'b0;
            out_run    <= 1'b0;
        end else begin
            if (PRESET_START && run_count != RUN_COUNT_BITS'(RUN_DELAY)) begin
                run_count <= run_count + 1'b1;
                div_run   <= run_count == RUN_COUNT_BITS'(RUN_DELAY - 1);
            end else begin
                div_run <= div_request;
            end
            loop_armed <= div_run && fine_mode;
            if (restart_pulse || searching)
                out_run <= 1'b0;
            else
                out_run <= PRESET_LOCKED ? (out_run | div_run) : (out_run | lock);
        end

    // ------------------------------------------------------------ sequencer state
    typedef enum logic [2:0] {
        POWER_UP, SETTLE, SAMPLE, FINE, FAILED
    } state_t;

    typedef enum logic [1:0] {
        SEARCH_MAIN, SEARCH_CHECK, SEARCH_EDGE, FINE_START
    } frame_t;

    state_t     state;
    frame_t     frame;
    logic [7:0] count;
    logic [3:0] bit_index;
    logic [1:0] repeats;
    logic [3:0] recent;
    logic       all_late;
    logic       bit_pending;
    logic       retest;
    logic [8:0] result;
    logic [2:0] edge_band;
    logic [5:0] edge_coarse;

    assign searching = !fine_mode && state != FAILED;

    // ------------------------------------------------------------ loop state
    logic [13:0]          integral;
    logic [HALF_BITS-1:0] dsm_accum;
    logic [5:0]           fine_code;
    logic                 previous_decision;
    logic                 have_previous;
    logic [6:0]           gear_count;
    logic [6:0]           run_length;
    logic [6:0]           window_count;
    logic signed [7:0]    sign_sum;
    logic [WINDOW-1:0]    sign_history;
    logic [13:0]          window_integral;
    logic [13:0]          carry_integral;
    logic                 carry_was_up;
    logic                 ratio_pending;
    logic                 fine_active;
    logic                 first_slew;
    logic signed [15:0]   slew_travel;
    logic                 move_gear;
    logic                 move_was_up;
    logic signed [16:0]   move_travel;
    logic [5:0]           land_down_coarse, land_up_coarse;
    logic signed [15:0]   land_down_offset, land_up_offset;
    logic [13+MEAN_BITS:0] integral_total;

    assign fine_active = loop_armed && fine_mode;

    // ------------------------------------------------------------ loop gains
    // The loop takes the integral steps from copies made on the falling edge,
    // so a write to KI takes effect one decision later. The whole datapath
    // follows the step, and from the rising edge it would have half a cycle.
    logic signed [15:0] step_track, step_acquire;

    always_ff @(negedge clk_ref or negedge reset_done)
        if (!reset_done) begin
            step_track   <= 16'(ONE >> KI_TRACK_RESET);
            step_acquire <= 16'(ONE >> KI_ACQUIRE_RESET);
        end else begin
            step_track   <= 16'(ONE >> ki_track_shift);
            step_acquire <= 16'(ONE >> ki_acquire_shift);
        end

    // ------------------------------------------------------------ terms ahead of the decision
    // These terms need no decision and are taken from the registers alone.
    // The travel's two sums feed both outcomes, so synthesis cannot merge
    // them into one adder behind bb_late.
    logic signed [15:0]    integral_step;
    logic signed [15:0]    high_less_step, high_plus_step, low_less_step, low_plus_step;
    logic signed [15:0]    ratio_term, max_less_ratio, max_plus_ratio, max_plus_up, max_plus_down;
    logic signed [15:0]    held_low, held_high;
    logic [13+MEAN_BITS:0] total_base;
    logic signed [20:0]    travel_total;
    logic signed [16:0]    travel_up, travel_down;
    logic [31:0]           landings_high, landings_low;

    always_comb begin
        integral_step  = acquire ? step_acquire : step_track;
        high_less_step = 16'((acquire ? CARRY_HIGH_ACQ : CARRY_HIGH) * ONE) - integral_step;
        high_plus_step = 16'((acquire ? CARRY_HIGH_ACQ : CARRY_HIGH) * ONE) + integral_step;
        low_less_step  = 16'((acquire ? CARRY_LOW_ACQ + 1 : CARRY_LOW + 1) * ONE) - integral_step;
        low_plus_step  = 16'((acquire ? CARRY_LOW_ACQ + 1 : CARRY_LOW + 1) * ONE) + integral_step;
        ratio_term     = $signed({3'b000, carry_ratio});
        max_less_ratio = 16'(INTEGRAL_MAX) - ratio_term;
        max_plus_ratio = 16'(INTEGRAL_MAX) + ratio_term;
        max_plus_up    = 16'(INTEGRAL_MAX) + land_up_offset;
        max_plus_down  = 16'(INTEGRAL_MAX) + land_down_offset;
        held_low       = $signed({2'b00, window_integral}) - 16'sd256;
        held_high      = $signed({2'b00, window_integral}) + 16'sd256;
        total_base     = move_gear ? integral_total - (integral_total >> MEAN_BITS) : integral_total;
        travel_total   = $signed({move_travel, MEAN_BITS'(0)}) + $signed({4'b0000, total_base});
        travel_up      = move_travel + 17'(carry_ratio);
        travel_down    = move_travel - 17'(carry_ratio);
        landings_high  = landings(17'(OFFSET_LIMIT), move_was_up, land_up_offset, land_down_offset);
        landings_low   = landings(-17'(OFFSET_LIMIT), move_was_up, land_up_offset, land_down_offset);
    end

    // The landing error corrects the landing of its own direction. The other
    // direction moves by the band ratio against it, 0.8 for an error met
    // going down and 1.25 for one met going up.
    function automatic logic [31:0] landings(input logic signed [16:0] error, input logic up,
                                             input logic signed [15:0] land_up, land_down);
        logic signed [15:0] to_up, to_down;
        if (up) begin
            to_up   = land_up + 16'(error);
            to_down = 16'(land_down - error - (error >>> 2));
        end else begin
            to_down = land_down + 16'(error);
            to_up   = 16'(land_up - error + (error >>> 2) - (error >>> 4));
        end
        return {to_up, to_down};
    endfunction

    function automatic logic [5:0] margin(input logic [5:0] code);
        return code < 6'd32 ? code : 6'd63 - code;
    endfunction

    // ------------------------------------------------------------ next state of either decision
    // The next state is worked out for both decisions from the registers
    // alone, and bb_late only selects between the two. The datapath takes
    // most of a reference cycle at ss, while the decision arrives after the
    // rising edge, less than half a cycle before the falling edge that takes it.
    for (genvar decision = 0; decision < 2; decision++) begin : outcome
        localparam logic late = 1'(decision);

        logic                 sign_change;
        logic signed [15:0]   step_sum;
        logic                 clip_low, clip_high;
        logic signed [15:0]   integral_sum;
        logic signed [15:0]   after_carry_up, after_carry_down, after_move_up, after_move_down;
        logic signed [15:0]   integral_next;
        logic                 carry_high, carry_low;
        logic                 carry_up, carry_down;
        logic                 move_up, move_down, band_move;
        logic                 range_end;
        logic                 to_acquire;
        logic [HALF_BITS:0]   dsm_sum;
        logic [7:0]           half_code;
        logic signed [7:0]    code_sum;
        logic signed [7:0]    room;
        logic signed [7:0]    proportion;
        logic [5:0]           fine_next;
        logic [6:0]           run_next;
        logic                 gear_done;
        logic                 window_reset;
        logic                 window_full;
        logic signed [7:0]    sign_next;
        logic                 sign_test;
        logic                 integral_held;
        logic [14+MEAN_BITS:0] total_wide;
        logic [13+MEAN_BITS:0] total_next;
        logic [13:0]          integral_mean;
        logic signed [20:0]   error_sum;
        logic signed [15:0]   ratio_measured;
        logic [12:0]          ratio_next;
        logic signed [16:0]   slew_midpoint;
        logic signed [15:0]   travel_next;
        logic signed [16:0]   move_error;
        logic signed [16:0]   travel_start, travel_carry;
        logic signed [15:0]   land_up_next, land_down_next;

        always_comb begin
            sign_change = have_previous && late != previous_decision;

            // integral path
            // The clipped step and the sums after a carry or a move are all
            // formed from the integral at once, and the carries compare the
            // integral with thresholds less the step, so no sum waits for
            // another.
            step_sum     = late ? $signed({2'b00, integral}) + integral_step
                                : $signed({2'b00, integral}) - integral_step;
            clip_low     = step_sum < 0;
            clip_high    = step_sum > 16'(INTEGRAL_MAX);
            integral_sum = clip_low ? 16'sd0 : clip_high ? 16'(INTEGRAL_MAX) : step_sum;

            // carries inside the band, moves at its ends
            // The range ends only where the integral itself saturates, because
            // the search has already shown that the target lies inside.
            carry_high = $signed({2'b00, integral}) >= (late ? high_less_step : high_plus_step);
            carry_low  = $signed({2'b00, integral}) < (late ? low_less_step : low_plus_step);
            carry_up   = carry_high && coarse != 6'd63;
            carry_down = carry_low && coarse != 6'd0;
            move_up    = carry_high && coarse == 6'd63 && band != 3'd7;
            move_down  = carry_low && coarse == 6'd0 && band != 3'd0;
            band_move  = move_up || move_down;
            range_end  = ({band, coarse} == 9'h1ff && integral_sum == 16'(INTEGRAL_MAX) && late)
                         || ({band, coarse} == 9'h000 && integral_sum == 16'sd0 && !late);

            after_carry_up   = clip_low ? -ratio_term : clip_high ? max_less_ratio
                                          : step_sum - ratio_term;
            after_carry_down = clip_low ? ratio_term : clip_high ? max_plus_ratio
                                          : step_sum + ratio_term;
            after_move_up    = clip_low ? land_up_offset : clip_high ? max_plus_up
                                          : step_sum + land_up_offset;
            after_move_down  = clip_low ? land_down_offset : clip_high ? max_plus_down
                                          : step_sum + land_down_offset;

            integral_next = integral_sum;
            if (carry_up)
                integral_next = after_carry_up;
            else if (carry_down)
                integral_next = after_carry_down;
            else if (move_up)
                integral_next = after_move_up;
            else if (move_down)
                integral_next = after_move_down;
            if (integral_next < 0)
                integral_next = '0;
            else if (integral_next > 16'(INTEGRAL_MAX))
                integral_next = 16'(INTEGRAL_MAX);

            // first-order delta-sigma in half steps
            // The fraction below half a step is dithered through the half-weight
            // unit, so the dither stays below the proportional step.
            dsm_sum   = {1'b0, dsm_accum} + {1'b0, integral_next[HALF_BITS-1:0]};
            half_code = 8'(integral_next[13:HALF_BITS]) + 8'(dsm_sum[HALF_BITS]);

            // proportional path, whole steps in both gears
            // The step is cut to the room left on the nearer side of the fine
            // range, so a clipped step cannot pull the integral off the target.
            code_sum   = 8'(half_code[7:1]);
            room       = code_sum < 8'sd16 ? code_sum : 8'sd32 - code_sum;
            proportion = acquire ? 8'(kp_acquire) : 8'(kp_track);
            if (proportion > room)
                proportion = room < 0 ? 8'sd0 : room;
            code_sum = late ? code_sum + proportion : code_sum - proportion;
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
            to_acquire = !acquire && (carry_up || carry_down || band_move || run_next > 7'(SLEW_RUN));

            // sign window
            // The sum slides over the last 64 decisions of one gear, so a
            // window that fails its test needs no full window more. In tracking
            // the integral must also stay within one step of its value where the
            // window started. A carry, a move or a change of gear starts it
            // again.
            integral_held = $signed({2'b00, integral_next[13:0]}) >= held_low
                            && $signed({2'b00, integral_next[13:0]}) <= held_high;
            window_reset  = carry_up || carry_down || band_move || (!acquire && !integral_held);
            sign_next     = late ? sign_sum + 8'sd1 : sign_sum - 8'sd1;
            if (window_count == 7'(WINDOW))
                sign_next = sign_history[WINDOW-1] ? sign_next - 8'sd1 : sign_next + 8'sd1;
            window_full   = !window_reset && window_count >= 7'(WINDOW - 1);
            sign_test     = window_full && sign_next <= 8'(SIGN_LIMIT) && sign_next >= -8'(SIGN_LIMIT);

            // After a move the gear ends only on the sign test, because a landing
            // a few fine steps off leaves runs far longer than the quiet count's.
            if (move_gear)
                gear_done = acquire && sign_test;
            else
                gear_done = acquire && !carry_up && !carry_down && !band_move && run_next <= 7'(QUIET_RUN)
                            && gear_count == 7'(GEAR_CYCLES - 1);

            // The hand-over takes the integral's mean over the last 8 quiet
            // decisions, because the acquisition's integral steps leave it up to
            // half a unit off, which gives tracking runs of about 16. A longer
            // mean reaches back into the slew and misses by more.
            total_wide    = {1'b0, total_base} + (MEAN_BITS + 15)'(integral_next[13:0]);
            total_next    = total_wide[13+MEAN_BITS:0];
            integral_mean = total_next[13+MEAN_BITS:MEAN_BITS];

            // The settled integral after a carry gives the step that the carry
            // really made, in fine units with the integral's fraction.
            ratio_measured = carry_was_up ? $signed({2'b00, carry_integral}) - $signed({2'b00, integral_mean})
                                          : $signed({2'b00, integral_mean}) - $signed({2'b00, carry_integral});
            if (ratio_measured < 16'(RATIO_MIN))
                ratio_next = 13'(RATIO_MIN);
            else if (ratio_measured > 16'(RATIO_MAX))
                ratio_next = 13'(RATIO_MAX);
            else
                ratio_next = ratio_measured[12:0];

            // landing error of the last move
            // The settled position less the landing, with the carries since,
            // is the landing's error. It is summed in one adder from eight
            // times the travel plus the total, and a carry out of the total is
            // taken back off, as the narrow total drops it.
            error_sum  = travel_total + 21'(integral_next[13:0]);
            move_error = 17'(error_sum >>> MEAN_BITS) - (total_wide[14+MEAN_BITS] ? 17'sd16384 : 17'sd0);
            if (move_error > 17'(OFFSET_LIMIT))
                {land_up_next, land_down_next} = landings_high;
            else if (move_error < -17'(OFFSET_LIMIT))
                {land_up_next, land_down_next} = landings_low;
            else
                {land_up_next, land_down_next} = landings(move_error, move_was_up,
                                                          land_up_offset, land_down_offset);
            travel_start = -17'(integral_next);
            travel_carry = carry_up ? travel_up : travel_down;

            // integral midpoint over the first slew
            // The mean code over that slew would hold the proportional step too,
            // and the late restart puts it about that step above the target.
            travel_next   = late ? slew_travel + integral_step : slew_travel - integral_step;
            slew_midpoint = 17'(integral_next) - 17'(travel_next >>> 1);
            if (slew_midpoint < 0)
                slew_midpoint = '0;
            else if (slew_midpoint > 17'(INTEGRAL_MAX))
                slew_midpoint = 17'(INTEGRAL_MAX);
        end

        // search frame
        // A frame holds the trial code for SETTLE_CYCLES with div_run low, which
        // also clears the detector, releases the divider, skips the half cycle
        // before the first divided edge and takes decisions. Its answer is 1
        // when the DCO is slow.
        //
        // The restart leaves the divided clock 0.6 to 2.4 ns late at 720 MHz, so
        // an early decision proves the trial fast, and the frame ends as soon as
        // AGREE_SAMPLES agree early. A frame late all through FRAME_SAMPLES may
        // still be over a coarse step fast. Its bit is kept, and the next such
        // frame of the same search, at least one code faster, proves it slow.
        // The last bit kept without proof is tested again in a frame of up to
        // FRAME_LIMIT samples, which sees through the late start to 0.6 of a
        // step at tt and about one step at ss.
        logic       frame_agree;
        logic       frame_slow;
        logic       frame_done;
        logic       frame_tentative;
        logic       long_frame;
        logic       all_late_next;
        logic       pending_next;
        logic       bit_confirmed;
        logic [3:0] recent_next;
        logic [8:0] bit_mask;
        logic [8:0] main_next;
        logic [5:0] edge_next;
        logic       edge_wanted;
        logic [2:0] adjacent_band;
        logic [5:0] adjacent_base;
        logic [5:0] margin_main, margin_edge;

        always_comb begin
            recent_next     = {recent[2:0], late};
            all_late_next   = all_late && late;
            long_frame      = retest || frame == SEARCH_CHECK;
            frame_agree     = (recent_next == 4'b0000 && count >= 8'(AGREE_SAMPLES))
                              || (recent_next == 4'b1111 && count >= 8'(FRAME_SAMPLES)
                                  && (!all_late_next || count == 8'(FRAME_LIMIT)));
            frame_tentative = !long_frame && all_late_next && count == 8'(FRAME_SAMPLES);
            // A crossing just before the limit still gets its agreeing samples
            // before the frame repeats.
            frame_done      = state == SAMPLE
                              && (frame_agree || frame_tentative || count == 8'(FRAME_END));
            // After the last repeat the latest decision stands, because the
            // trial then lies within the detector's resolution of the target
            // and either answer leaves it inside the fine range.
            frame_slow      = late;

            // kept bit awaiting proof
            pending_next  = frame_tentative || (bit_pending && !frame_slow);
            bit_confirmed = frame_done && bit_pending && !retest && frame_slow
                            && (frame_tentative || frame_agree || repeats == 2'(FRAME_REPEATS));

            // A re-test that reads fast moves the end code one down inside its
            // band. Across a band edge the code below is faster, because the
            // bands overlap, so the end code stays and the edge search decides.
            bit_mask = 9'd1 << bit_index;
            if (retest) begin
                main_next = frame_slow || result[5:0] == 6'd0 ? result : result - 1'b1;
                edge_next = frame_slow ? edge_coarse : edge_coarse - 1'b1;
            end else begin
                main_next = frame_slow ? (result | bit_mask) : result;
                edge_next = frame_slow ? (edge_coarse | bit_mask[5:0]) : edge_coarse;
            end

            edge_wanted   = 1'b0;
            adjacent_band = result[8:6];
            adjacent_base = 6'd0;
            if (main_next[5:0] < 6'(EDGE_CODES) && main_next[8:6] != 3'd0) begin
                edge_wanted   = 1'b1;
                adjacent_band = main_next[8:6] - 1'b1;
                adjacent_base = 6'(64 - (1 << EDGE_BITS));
            end else if (main_next[5:0] > 6'(63 - EDGE_CODES) && main_next[8:6] != 3'd7) begin
                edge_wanted   = 1'b1;
                adjacent_band = main_next[8:6] + 1'b1;
            end

            margin_main = margin(result[5:0]);
            margin_edge = margin(edge_next);
        end
    end

    // ------------------------------------------------------------ decision select
    logic                 sign_change;
    logic signed [15:0]   integral_sum;
    logic signed [15:0]   integral_next;
    logic                 carry_up, carry_down;
    logic                 move_up, move_down, band_move;
    logic                 range_end;
    logic                 to_acquire;
    logic [HALF_BITS:0]   dsm_sum;
    logic [7:0]           half_code;
    logic [5:0]           fine_next;
    logic [6:0]           run_next;
    logic                 gear_done;
    logic                 window_reset;
    logic signed [7:0]    sign_next;
    logic                 sign_test;
    logic [13+MEAN_BITS:0] total_next;
    logic [13:0]          integral_mean;
    logic [12:0]          ratio_next;
    logic signed [16:0]   slew_midpoint;
    logic signed [15:0]   travel_next;
    logic signed [16:0]   travel_start, travel_carry;
    logic signed [15:0]   land_up_next, land_down_next;
    logic                 frame_agree;
    logic                 frame_slow;
    logic                 frame_done;
    logic                 frame_tentative;
    logic                 all_late_next;
    logic                 pending_next;
    logic                 bit_confirmed;
    logic [3:0]           recent_next;
    logic [8:0]           bit_mask;
    logic [8:0]           main_next;
    logic [5:0]           edge_next;
    logic                 edge_wanted;
    logic [2:0]           adjacent_band;
    logic [5:0]           adjacent_base;
    logic [5:0]           margin_main, margin_edge;

    assign sign_change     = bb_late ? outcome[1].sign_change     : outcome[0].sign_change;
    assign integral_sum    = bb_late ? outcome[1].integral_sum    : outcome[0].integral_sum;
    assign integral_next   = bb_late ? outcome[1].integral_next   : outcome[0].integral_next;
    assign carry_up        = bb_late ? outcome[1].carry_up        : outcome[0].carry_up;
    assign carry_down      = bb_late ? outcome[1].carry_down      : outcome[0].carry_down;
    assign move_up         = bb_late ? outcome[1].move_up         : outcome[0].move_up;
    assign move_down       = bb_late ? outcome[1].move_down       : outcome[0].move_down;
    assign band_move       = bb_late ? outcome[1].band_move       : outcome[0].band_move;
    assign range_end       = bb_late ? outcome[1].range_end       : outcome[0].range_end;
    assign to_acquire      = bb_late ? outcome[1].to_acquire      : outcome[0].to_acquire;
    assign dsm_sum         = bb_late ? outcome[1].dsm_sum         : outcome[0].dsm_sum;
    assign half_code       = bb_late ? outcome[1].half_code       : outcome[0].half_code;
    assign fine_next       = bb_late ? outcome[1].fine_next       : outcome[0].fine_next;
    assign run_next        = bb_late ? outcome[1].run_next        : outcome[0].run_next;
    assign gear_done       = bb_late ? outcome[1].gear_done       : outcome[0].gear_done;
    assign window_reset    = bb_late ? outcome[1].window_reset    : outcome[0].window_reset;
    assign sign_next       = bb_late ? outcome[1].sign_next       : outcome[0].sign_next;
    assign sign_test       = bb_late ? outcome[1].sign_test       : outcome[0].sign_test;
    assign total_next      = bb_late ? outcome[1].total_next      : outcome[0].total_next;
    assign integral_mean   = bb_late ? outcome[1].integral_mean   : outcome[0].integral_mean;
    assign ratio_next      = bb_late ? outcome[1].ratio_next      : outcome[0].ratio_next;
    assign slew_midpoint   = bb_late ? outcome[1].slew_midpoint   : outcome[0].slew_midpoint;
    assign travel_next     = bb_late ? outcome[1].travel_next     : outcome[0].travel_next;
    assign travel_start    = bb_late ? outcome[1].travel_start    : outcome[0].travel_start;
    assign travel_carry    = bb_late ? outcome[1].travel_carry    : outcome[0].travel_carry;
    assign land_up_next    = bb_late ? outcome[1].land_up_next    : outcome[0].land_up_next;
    assign land_down_next  = bb_late ? outcome[1].land_down_next  : outcome[0].land_down_next;
    assign frame_agree     = bb_late ? outcome[1].frame_agree     : outcome[0].frame_agree;
    assign frame_slow      = bb_late ? outcome[1].frame_slow      : outcome[0].frame_slow;
    assign frame_done      = bb_late ? outcome[1].frame_done      : outcome[0].frame_done;
    assign frame_tentative = bb_late ? outcome[1].frame_tentative : outcome[0].frame_tentative;
    assign all_late_next   = bb_late ? outcome[1].all_late_next   : outcome[0].all_late_next;
    assign pending_next    = bb_late ? outcome[1].pending_next    : outcome[0].pending_next;
    assign bit_confirmed   = bb_late ? outcome[1].bit_confirmed   : outcome[0].bit_confirmed;
    assign recent_next     = bb_late ? outcome[1].recent_next     : outcome[0].recent_next;
    assign bit_mask        = bb_late ? outcome[1].bit_mask        : outcome[0].bit_mask;
    assign main_next       = bb_late ? outcome[1].main_next       : outcome[0].main_next;
    assign edge_next       = bb_late ? outcome[1].edge_next       : outcome[0].edge_next;
    assign edge_wanted     = bb_late ? outcome[1].edge_wanted     : outcome[0].edge_wanted;
    assign adjacent_band   = bb_late ? outcome[1].adjacent_band   : outcome[0].adjacent_band;
    assign adjacent_base   = bb_late ? outcome[1].adjacent_base   : outcome[0].adjacent_base;
    assign margin_main     = bb_late ? outcome[1].margin_main     : outcome[0].margin_main;
    assign margin_edge     = bb_late ? outcome[1].margin_edge     : outcome[0].margin_edge;

    // ------------------------------------------------------------ sequencer and fine loop
    // Decision and code load share the falling edge of clk_ref. Registering
    // the decision on the next rising edge would add a cycle of latency and
    // triple the limit cycle.
    always_ff @(negedge clk_ref or negedge reset_done)
        if (!reset_done) begin
            state             <= PRESET_START ? FINE : POWER_UP;
            frame             <= SEARCH_MAIN;
            count             <= '0;
            bit_index         <= 4'd8;
            repeats           <= '0;
            recent            <= '0;
            all_late          <= 1'b1;
            bit_pending       <= 1'b0;
            retest            <= 1'b0;
            result            <= '0;
            edge_band         <= '0;
            edge_coarse       <= '0;
            div_request       <= PRESET_START;
            fine_mode         <= PRESET_START;
            cal_fail_state    <= 1'b0;
            integral          <= 14'(PRESET_INTEGRAL);
            dsm_accum         <= PRESET_DSM[HALF_BITS-1:0];
            fine_code         <= PRESET_START ? PRESET_FINE : 6'(TRIAL_FINE);
            prop              <= 1'b0;
            band              <= PRESET_START ? 3'(PRESET_BAND) : 3'd0;
            coarse            <= PRESET_START ? PRESET_COARSE : 6'd0;
            previous_decision <= 1'b0;
            have_previous     <= 1'b0;
            acquire           <= !PRESET_LOCKED;
            gear_count        <= '0;
            carry_ratio       <= 13'(RATIO_RESET);
            integral_total    <= '0;
            carry_integral    <= '0;
            carry_was_up      <= 1'b0;
            ratio_pending     <= 1'b0;
            first_slew        <= 1'b0;
            slew_travel       <= '0;
            move_gear         <= 1'b0;
            move_was_up       <= 1'b0;
            move_travel       <= '0;
            land_down_coarse  <= 6'(DOWN_COARSE);
            land_down_offset  <= 16'(DOWN_OFFSET);
            land_up_coarse    <= 6'(UP_COARSE);
            land_up_offset    <= 16'(UP_OFFSET);
        end else begin
            // A new N restarts the search once the ring is powered, and so
            // does a carry past either end of the whole range.
            if ((restart_pulse && state != POWER_UP) || (state == FINE && fine_active && range_end)) begin
                state          <= SETTLE;
                frame          <= SEARCH_MAIN;
                count          <= '0;
                bit_index      <= 4'd8;
                repeats        <= '0;
                result         <= '0;
                bit_pending    <= 1'b0;
                retest         <= 1'b0;
                div_request    <= 1'b0;
                fine_mode      <= 1'b0;
                cal_fail_state <= 1'b0;
                band           <= 3'd4;
                coarse         <= 6'd0;
                fine_code      <= 6'(TRIAL_FINE);
                prop           <= 1'b0;
                acquire        <= 1'b1;
                move_gear      <= 1'b0;
                first_slew     <= 1'b0;
            end else
            case (state)
                // ------------------------------------------------ power-up
                POWER_UP: begin
                    count <= count + 1'b1;
                    if (count == 8'(POWER_UP_CYCLES - 1)) begin
                        state  <= SETTLE;
                        count  <= '0;
                        band   <= 3'd4;
                        coarse <= 6'd0;
                    end
                end

                // ------------------------------------------------ hold the trial code
                SETTLE: begin
                    count <= count + 1'b1;
                    if (count == 8'(SETTLE_CYCLES - 1)) begin
                        div_request <= 1'b1;
                        count       <= '0;
                        all_late    <= 1'b1;
                        state       <= SAMPLE;
                    end
                    if (count == 8'(SETTLE_CYCLES - 1) && frame == FINE_START) begin
                        state         <= FINE;
                        fine_mode     <= 1'b1;
                        integral      <= 14'(START_FINE * ONE);
                        integral_total <= '0;
                        dsm_accum     <= '0;
                        have_previous <= 1'b0;
                        acquire       <= 1'b1;
                        gear_count    <= '0;
                        ratio_pending <= 1'b0;
                        first_slew    <= 1'b1;
                        slew_travel   <= '0;
                    end
                end

                // ------------------------------------------------ frame samples
                SAMPLE: begin
                    count <= count + 1'b1;
                    if (count != 8'd0) begin
                        recent   <= recent_next;
                        all_late <= all_late_next;
                    end

                    if (frame_done && !frame_agree && !frame_tentative
                        && repeats != 2'(FRAME_REPEATS)) begin
                        repeats     <= repeats + 1'b1;
                        count       <= '0;
                        div_request <= 1'b0;
                        state       <= SETTLE;
                    end else if (frame_done) begin
                        repeats     <= '0;
                        count       <= '0;
                        div_request <= 1'b0;
                        state       <= SETTLE;

                        case (frame)
                            SEARCH_MAIN: begin
                                result      <= main_next;
                                bit_pending <= pending_next && !retest;
                                retest      <= !retest && bit_index == 4'd0 && pending_next;
                                if (!retest && bit_index != 4'd0) begin
                                    bit_index <= bit_index - 1'b1;
                                    {band, coarse} <= main_next | (bit_mask >> 1);
                                end else if (!retest && pending_next) begin
                                    {band, coarse} <= main_next;
                                end else if (main_next == 9'h1ff || main_next == 9'h000) begin
                                    frame          <= SEARCH_CHECK;
                                    {band, coarse} <= main_next;
                                    fine_code      <= main_next == 9'h000 ? 6'd0 : 6'd32;
                                end else if (edge_wanted) begin
                                    frame          <= SEARCH_EDGE;
                                    bit_index      <= 4'(EDGE_BITS - 1);
                                    edge_band      <= adjacent_band;
                                    edge_coarse    <= adjacent_base;
                                    {band, coarse} <= {adjacent_band,
                                                       adjacent_base | 6'(1 << (EDGE_BITS - 1))};
                                end else begin
                                    frame          <= FINE_START;
                                    {band, coarse} <= main_next;
                                    fine_code      <= 6'(START_FINE);
                                end
                            end

                            // The word is at an end of the range, and the
                            // detector still asks to move further out.
                            SEARCH_CHECK: begin
                                if (frame_slow == (result == 9'h1ff)) begin
                                    cal_fail_state <= 1'b1;
                                    state          <= FAILED;
                                end else begin
                                    frame     <= FINE_START;
                                    fine_code <= 6'(START_FINE);
                                end
                            end

                            // The adjacent band is searched only in its
                            // quarter next to the shared edge, because bands
                            // overlap by fewer than 16 coarse steps. It is
                            // kept when its code lies further from the ends
                            // of its band.
                            SEARCH_EDGE: begin
                                edge_coarse <= edge_next;
                                bit_pending <= pending_next && !retest;
                                retest      <= !retest && bit_index == 4'd0 && pending_next;
                                if (!retest && bit_index != 4'd0) begin
                                    bit_index <= bit_index - 1'b1;
                                    coarse    <= edge_next | (bit_mask[5:0] >> 1);
                                end else if (!retest && pending_next) begin
                                    coarse    <= edge_next;
                                end else begin
                                    frame     <= FINE_START;
                                    fine_code <= 6'(START_FINE);
                                    if (margin_edge > margin_main)
                                        {band, coarse} <= {edge_band, edge_next};
                                    else
                                        {band, coarse} <= result;
                                end
                            end

                            default: ;
                        endcase
                    end
                end

                // ------------------------------------------------ fine loop
                FINE: begin
                    if (fine_active) begin
                        integral          <= integral_next[13:0];
                        dsm_accum         <= dsm_sum[HALF_BITS-1:0];
                        fine_code         <= fine_next;
                        prop              <= half_code[0];
                        previous_decision <= bb_late;
                        have_previous     <= 1'b1;

                        if (carry_up)
                            coarse <= coarse + 1'b1;
                        else if (carry_down)
                            coarse <= coarse - 1'b1;
                        else if (move_up) begin
                            band   <= band + 1'b1;
                            coarse <= land_up_coarse;
                        end else if (move_down) begin
                            band   <= band - 1'b1;
                            coarse <= land_down_coarse;
                        end

                        // The first crossing after the search or a move ends
                        // the slew.
                        if (first_slew) begin
                            slew_travel <= travel_next;
                            if (sign_change) begin
                                first_slew <= 1'b0;
                                integral   <= slew_midpoint[13:0];
                            end
                        end

                        // A run longer than the limit cycle's means the phase
                        // is still slewing, so the hand-over count starts
                        // again.
                        if (band_move) begin
                            acquire       <= 1'b1;
                            gear_count    <= '0;
                            move_gear     <= 1'b1;
                            move_was_up   <= move_up;
                            move_travel   <= travel_start;
                            ratio_pending <= 1'b0;
                            first_slew    <= 1'b1;
                            slew_travel   <= '0;
                        end else if (carry_up || carry_down) begin
                            acquire        <= 1'b1;
                            gear_count     <= '0;
                            carry_integral <= integral_sum[13:0];
                            carry_was_up   <= carry_up;
                            ratio_pending  <= !acquire && !move_gear;
                            if (move_gear)
                                move_travel <= travel_carry;
                        end else if (!acquire && run_next > 7'(SLEW_RUN)) begin
                            // A phase or frequency step in tracking is slewed
                            // in the acquisition gear, because the tracking
                            // gains would take over 64 decisions for 500 ps.
                            acquire    <= 1'b1;
                            gear_count <= '0;
                        end else if (acquire) begin
                            if (gear_done) begin
                                acquire   <= 1'b0;
                                move_gear <= 1'b0;
                                integral  <= integral_mean;
                            end else if (run_next > 7'(QUIET_RUN)) begin
                                gear_count <= '0;
                            end else begin
                                gear_count <= gear_count + 1'b1;
                            end
                        end

                        // After a move the gear may end on any decision, so
                        // the mean there is a running average over about 8
                        // decisions, started from the integral after each
                        // jump of the integral.
                        if (band_move || (move_gear && (carry_up || carry_down)))
                            integral_total <= {integral_next[13:0], MEAN_BITS'(0)};
                        else if (move_gear)
                            integral_total <= total_next;
                        else if (!acquire || carry_up || carry_down || gear_done || run_next > 7'(QUIET_RUN))
                            integral_total <= '0;
                        else if (gear_count >= 7'(MEAN_FROM))
                            integral_total <= total_next;

                        if (gear_done && ratio_pending) begin
                            carry_ratio   <= ratio_next;
                            ratio_pending <= 1'b0;
                        end

                        // landing correction after a move
                        if (gear_done && move_gear) begin
                            land_up_offset   <= land_up_next;
                            land_down_offset <= land_down_next;
                        end
                    end

                    // The landings are brought back to an integral of 8 to 24
                    // steps, one coarse code a cycle.
                    if (!(fine_active && gear_done && move_gear)) begin
                        if (land_down_offset > DOWN_LAND_HIGH && land_down_coarse != 6'd63) begin
                            land_down_coarse <= land_down_coarse + 1'b1;
                            land_down_offset <= land_down_offset - $signed({3'b000, carry_ratio});
                        end else if (land_down_offset < DOWN_LAND_LOW && land_down_coarse != 6'd0) begin
                            land_down_coarse <= land_down_coarse - 1'b1;
                            land_down_offset <= land_down_offset + $signed({3'b000, carry_ratio});
                        end
                        if (land_up_offset > UP_LAND_HIGH && land_up_coarse != 6'd63) begin
                            land_up_coarse <= land_up_coarse + 1'b1;
                            land_up_offset <= land_up_offset - $signed({3'b000, carry_ratio});
                        end else if (land_up_offset < UP_LAND_LOW && land_up_coarse != 6'd0) begin
                            land_up_coarse <= land_up_coarse - 1'b1;
                            land_up_offset <= land_up_offset + $signed({3'b000, carry_ratio});
                        end
                    end
                end

                default: ;
            endcase
        end

    // ------------------------------------------------------------ lock detector
    // Lock is declared on a full window of tracking decisions whose signs
    // nearly cancel. A rule on run lengths fails under the ring's noise,
    // which makes runs over 6 common. Loss of lock is armed only while lock
    // is held.
    always_ff @(negedge clk_ref or negedge reset_done)
        if (!reset_done) begin
            run_length      <= '0;
            window_count    <= '0;
            sign_sum        <= '0;
            sign_history    <= '0;
            window_integral <= 14'(PRESET_INTEGRAL);
            lock            <= PRESET_LOCKED;
            loss_pulse      <= 1'b0;
        end else begin
            loss_pulse <= 1'b0;
            if (!fine_mode) begin
                run_length   <= '0;
                window_count <= '0;
                sign_sum     <= '0;
                lock         <= 1'b0;
            end else if (fine_active) begin
                run_length <= run_next;

                sign_history <= {sign_history[WINDOW-2:0], bb_late};
                if (window_reset || gear_done || to_acquire) begin
                    window_count    <= '0;
                    sign_sum        <= '0;
                    window_integral <= gear_done ? integral_mean : integral_next[13:0];
                end else begin
                    if (window_count != 7'(WINDOW))
                        window_count <= window_count + 1'b1;
                    sign_sum <= sign_next;
                end

                if (band_move || range_end) begin
                    lock       <= 1'b0;
                    loss_pulse <= lock && range_end;
                end else if (lock && run_next == 7'(LOST_RUN)) begin
                    lock       <= 1'b0;
                    loss_pulse <= 1'b1;
                end else if (!acquire && !to_acquire && sign_test) begin
                    lock <= 1'b1;
                end
            end
        end

    // ------------------------------------------------------------ thermometer code
    always_comb
        for (int i = 0; i < 32; i++)
            fine[i] = (i < fine_code);

endmodule
