// ============================================================================
// helvo_ctrl_cosim.sv : helvo_ctrl packed into words for d_cosim
// ============================================================================

// The d_cosim shim keeps Verilator's port order, which is sorted by width,
// and reads each port bit by bit with an int mask. The outputs therefore go
// out as three words of at most 32 bits, named so that their sorted order is
// also their order here. The first net of the instance is the MSB of each word.

module helvo_ctrl_cosim #(
    parameter int          PRESET_BAND     = -1,
    parameter logic [5:0]  PRESET_COARSE   = 6'd32,
    parameter logic [5:0]  PRESET_FINE     = 6'd16,
    parameter int          PRESET_INTEGRAL = int'(PRESET_FINE) * 256,
    parameter logic [7:0]  PRESET_DSM      = 8'd0,
    parameter bit          PRESET_LOCKED   = 1'b0,
    parameter logic [2:0]  N_DIV           = 3'd6,
    parameter int          RUN_DELAY       = 8,
    parameter bit          TRACE_STATE     = 1'b0
) (
    input  logic [17:0] in_word,
    output logic [31:0] out_word_a,
    output logic [31:0] out_word_b,
    output logic [26:0] out_word_c
);

    logic        clk_ref, rst_n, bb_late, reg_we;
    logic [3:0]  reg_addr;
    logic [7:0]  reg_wdata;
    logic [1:0]  level_sync;
    logic        dco_en, div_run, out_run, prop, lock, lost, cal_fail;
    logic [2:0]  n_div, band;
    logic [5:0]  coarse;
    logic [31:0] fine, div_words;
    logic [7:0]  reg_rdata;

    // ------------------------------------------------------------ input word
    // Buses arrive LSB first on the SPICE side, so each one is reversed.
    logic [3:0] reg_addr_swapped;
    logic [7:0] reg_wdata_swapped;
    logic [1:0] level_sync_swapped;

    assign {clk_ref, rst_n, bb_late, reg_addr_swapped, reg_wdata_swapped,
            reg_we, level_sync_swapped} = in_word;

    always_comb begin
        for (int i = 0; i < 4; i++) reg_addr[i]   = reg_addr_swapped[3 - i];
        for (int i = 0; i < 8; i++) reg_wdata[i]  = reg_wdata_swapped[7 - i];
        for (int i = 0; i < 2; i++) level_sync[i] = level_sync_swapped[1 - i];
    end

    // ------------------------------------------------------------ output words
    logic [2:0]  n_div_swapped, band_swapped;
    logic [5:0]  coarse_swapped;
    logic [31:0] fine_swapped, div_words_swapped;
    logic [7:0]  reg_rdata_swapped;

    always_comb begin
        for (int i = 0; i < 3;  i++) n_div_swapped[i]     = n_div[2 - i];
        for (int i = 0; i < 3;  i++) band_swapped[i]      = band[2 - i];
        for (int i = 0; i < 6;  i++) coarse_swapped[i]    = coarse[5 - i];
        for (int i = 0; i < 32; i++) fine_swapped[i]      = fine[31 - i];
        for (int i = 0; i < 8;  i++) reg_rdata_swapped[i] = reg_rdata[7 - i];
        for (int i = 0; i < 32; i++) div_words_swapped[i] = div_words[31 - i];
    end

    assign {out_word_a, out_word_b, out_word_c} =
        {dco_en, div_run, out_run, n_div_swapped, band_swapped, coarse_swapped,
         fine_swapped, prop, lock, lost, cal_fail, reg_rdata_swapped,
         div_words_swapped};

    // ------------------------------------------------------------ core
    helvo_ctrl #(
        .PRESET_BAND     (PRESET_BAND),
        .PRESET_COARSE   (PRESET_COARSE),
        .PRESET_FINE     (PRESET_FINE),
        .PRESET_INTEGRAL (PRESET_INTEGRAL),
        .PRESET_DSM      (PRESET_DSM),
        .PRESET_LOCKED   (PRESET_LOCKED),
        .N_DIV           (N_DIV),
        .RUN_DELAY       (RUN_DELAY)
    ) ctrl (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .bb_late    (bb_late),
        .dco_en     (dco_en),
        .div_run    (div_run),
        .out_run    (out_run),
        .n_div      (n_div),
        .band       (band),
        .coarse     (coarse),
        .fine       (fine),
        .prop       (prop),
        .lock       (lock),
        .lost       (lost),
        .cal_fail   (cal_fail),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .level_sync (level_sync),
        .div_words  (div_words)
    );

    // ------------------------------------------------------------ state trace
    // With TRACE_STATE set, the loop state after each decision goes to the
    // simulator's log on the next rising edge, where it is settled. A later
    // run takes its PRESET_ values from the last line. The line starts on a
    // new line because ngspice's progress output has no line end.
    if (TRACE_STATE) begin : trace
        int decisions = 0;

        always @(posedge clk_ref)
            if (ctrl.loop_armed) begin
                decisions <= decisions + 1;
                $display("\nhelvo_ctrl_state decision=%0d band=%0d coarse=%0d fine=%0d prop=%0d integral=%0d dsm=%0d acquire=%0d lock=%0d lost=%0d",
                         decisions + 1, band, coarse, ctrl.fine_code, prop, ctrl.integral,
                         ctrl.dsm_accum, ctrl.acquire, lock, lost);
            end
    end

endmodule
