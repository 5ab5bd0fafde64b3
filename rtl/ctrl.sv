// Benco loop controller
`timescale 1ns / 1ps

module ctrl #(
    parameter int SOFTSTART_CYCLES  = 1250,
    parameter int SETTLE_CYCLES     = 32,
    parameter int COARSE_WINDOW     = 256,
    parameter int FINE_WINDOW       = 1024,
    parameter int SAR_CYCLES        = 94,
    parameter int SAR_SAMPLE_CYCLES = 32,
    parameter int ACQUIRE_CYCLES    = 625,
    parameter int LOCK_CYCLES       = 256,
    parameter int TIMEOUT_CYCLES    = 2500,
    parameter int LOL_CYCLES        = 8,
    parameter int SLIP_COUNTS       = 2,
    parameter int MIN_BIAS          = 24,
    parameter int DEFAULT_BIAS      = 40,
    parameter int DEFAULT_COARSE    = 8,
    parameter int DEFAULT_FINE      = 4
) (
    input  logic       clk,
    input  logic       cnt_clk,
    input  logic       rst_n,
    input  logic       amp_hi,
    input  logic       pe,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] coarse,
    output logic [2:0] fine,
    output logic [5:0] bias,
    output logic       hold,
    output logic       cp_en,
    output logic       ldo_en,
    output logic       lock
);

    typedef enum logic [2:0] {
        IDLE      = 3'd0,
        SOFTSTART = 3'd1,
        COARSE    = 3'd2,
        FINE      = 3'd3,
        AMPCAL    = 3'd4,
        ACQUIRE   = 3'd5,
        LOCKED    = 3'd6
    } state_t;

    state_t      state;
    logic [15:0] timer;
    logic [15:0] unlocked_cycles;
    logic        timed_out;
    logic        lol;
    logic        pumping;
    logic        manual_previous;
    logic        leaving_manual;
    logic        manual_codes;

    logic        rst_n_clk;
    logic        rst_n_cnt;
    logic        amp_hi_sync;
    logic        pe_sync;
    logic [15:0] cnt_gray;
    logic [15:0] cnt_gray_sync;
    logic [15:0] cnt_binary;
    logic [15:0] cnt_count;
    logic [15:0] clk_count;
    logic [15:0] difference;

    logic        enable;
    logic        restart;
    logic        auto_relock;
    logic        manual;
    logic        lol_clear;
    logic [3:0]  manual_coarse;
    logic [2:0]  manual_fine;
    logic [5:0]  manual_bias;

    logic [3:0]  search_coarse;
    logic [2:0]  search_fine;
    logic        search_fine_phase;
    logic        search_done;
    logic        search_fail;
    logic [15:0] last_count;
    logic [5:0]  cal_bias;
    logic        cal_done;
    logic        cal_fail;
    logic        locked;
    logic        lost;

    // Resets for both clock domains
    reset_sync clk_reset (
        .clk       (clk),
        .rst_n     (rst_n),
        .rst_n_sync(rst_n_clk)
    );

    reset_sync cnt_reset (
        .clk       (cnt_clk),
        .rst_n     (rst_n),
        .rst_n_sync(rst_n_cnt)
    );

    // Synchronise the analog flags
    sync_bits #(.WIDTH(2)) flag_sync (
        .clk  (clk),
        .rst_n(rst_n_clk),
        .d    ({amp_hi, pe}),
        .q    ({amp_hi_sync, pe_sync})
    );

    // Count cnt_clk in Gray code and bring the count over to clk
    gray_counter #(.WIDTH(16)) cnt_counter (
        .clk  (cnt_clk),
        .rst_n(rst_n_cnt),
        .gray (cnt_gray)
    );

    sync_bits #(.WIDTH(16)) count_sync (
        .clk  (clk),
        .rst_n(rst_n_clk),
        .d    (cnt_gray),
        .q    (cnt_gray_sync)
    );

    assign cnt_binary[15] = cnt_gray_sync[15];
    for (genvar i = 0; i < 15; i++) begin : gray_to_binary
        assign cnt_binary[i] = cnt_binary[i+1] ^ cnt_gray_sync[i];
    end

    // Keep the running difference of the clk and cnt_clk counts
    always_ff @(posedge clk or negedge rst_n_clk) begin
        if (!rst_n_clk) begin
            cnt_count  <= '0;
            clk_count  <= '0;
            difference <= '0;
        end else begin
            cnt_count  <= cnt_binary;
            clk_count  <= clk_count + 1'b1;
            difference <= clk_count - cnt_count;
        end
    end

    band_search #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .COARSE_WINDOW (COARSE_WINDOW),
        .FINE_WINDOW   (FINE_WINDOW),
        .DEFAULT_COARSE(DEFAULT_COARSE),
        .DEFAULT_FINE  (DEFAULT_FINE)
    ) search (
        .clk        (clk),
        .rst_n      (rst_n_clk),
        .run        (state == COARSE || state == FINE),
        .clear      (restart),
        .cnt_count  (cnt_count),
        .coarse     (search_coarse),
        .fine       (search_fine),
        .fine_phase (search_fine_phase),
        .done       (search_done),
        .search_fail(search_fail),
        .last_count (last_count)
    );

    amp_cal #(
        .SAR_CYCLES   (SAR_CYCLES),
        .SAMPLE_CYCLES(SAR_SAMPLE_CYCLES),
        .MIN_CODE     (MIN_BIAS),
        .DEFAULT_CODE (DEFAULT_BIAS)
    ) calibration (
        .clk     (clk),
        .rst_n   (rst_n_clk),
        .run     (state == AMPCAL),
        .clear   (restart),
        .amp_hi  (amp_hi_sync),
        .bias    (cal_bias),
        .done    (cal_done),
        .cal_fail(cal_fail)
    );

    lock_detect #(
        .LOCK_CYCLES(LOCK_CYCLES),
        .LOL_CYCLES (LOL_CYCLES),
        .SLIP_COUNTS(SLIP_COUNTS)
    ) detector (
        .clk       (clk),
        .rst_n     (rst_n_clk),
        .run       (state == LOCKED),
        .pe        (pe_sync),
        .difference(difference),
        .lock      (locked),
        .lost      (lost)
    );

    ctrl_regs #(
        .DEFAULT_COARSE(DEFAULT_COARSE),
        .DEFAULT_FINE  (DEFAULT_FINE),
        .DEFAULT_BIAS  (DEFAULT_BIAS)
    ) registers (
        .clk          (clk),
        .rst_n        (rst_n_clk),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .lock         (lock),
        .lol          (lol),
        .cal_fail     (cal_fail),
        .search_fail  (search_fail),
        .state        (state),
        .coarse       (coarse),
        .fine         (fine),
        .bias         (bias),
        .last_count   (last_count),
        .enable       (enable),
        .restart      (restart),
        .auto_relock  (auto_relock),
        .manual       (manual),
        .lol_clear    (lol_clear),
        .manual_coarse(manual_coarse),
        .manual_fine  (manual_fine),
        .manual_bias  (manual_bias)
    );

    // Time out a loop that shows no lock in ACQUIRE or LOCKED. The count runs
    // from the start of ACQUIRE, so a normal lock (10 us of ACQUIRE and 256
    // clean cycles) comes 14.1 us into the 40 us allowed.
    assign pumping   = state == ACQUIRE || state == LOCKED;
    assign timed_out = pumping && !locked && unlocked_cycles == 16'(TIMEOUT_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n_clk) begin
        if (!rst_n_clk) unlocked_cycles <= '0;
        else if (!pumping || locked || timed_out) unlocked_cycles <= '0;
        else unlocked_cycles <= unlocked_cycles + 1'b1;
    end

    // Leaving manual mode searches again, because the codes change
    assign leaving_manual = manual_previous && !manual;

    always_ff @(posedge clk or negedge rst_n_clk) begin
        if (!rst_n_clk) manual_previous <= 1'b0;
        else manual_previous <= manual;
    end

    // Step through the start-up sequence
    always_ff @(posedge clk or negedge rst_n_clk) begin
        if (!rst_n_clk) begin
            state <= IDLE;
            timer <= '0;
            lol   <= 1'b0;
        end else begin
            if (lost || timed_out) lol <= 1'b1;
            else if (lol_clear || restart) lol <= 1'b0;

            if (!enable) begin
                state <= IDLE;
            end else if (restart) begin
                state <= SOFTSTART;
                timer <= 16'(SOFTSTART_CYCLES - 1);
            end else if (leaving_manual && pumping) begin
                state <= COARSE;
            end else begin
                case (state)
                    IDLE: begin
                        state <= SOFTSTART;
                        timer <= 16'(SOFTSTART_CYCLES - 1);
                    end

                    SOFTSTART: begin
                        if (timer != 0) begin
                            timer <= timer - 1'b1;
                        end else if (manual) begin
                            state <= ACQUIRE;
                            timer <= 16'(ACQUIRE_CYCLES - 1);
                        end else begin
                            state <= COARSE;
                        end
                    end

                    COARSE, FINE, AMPCAL: begin
                        if (manual) begin
                            state <= ACQUIRE;
                            timer <= 16'(ACQUIRE_CYCLES - 1);
                        end else if (state == COARSE && search_fine_phase) begin
                            state <= FINE;
                        end else if (state == FINE && search_done) begin
                            state <= AMPCAL;
                        end else if (state == AMPCAL && cal_done) begin
                            state <= ACQUIRE;
                            timer <= 16'(ACQUIRE_CYCLES - 1);
                        end
                    end

                    ACQUIRE, LOCKED: begin
                        if ((lost || timed_out) && auto_relock) begin
                            if (manual) begin
                                state <= ACQUIRE;
                                timer <= 16'(ACQUIRE_CYCLES - 1);
                            end else begin
                                state <= COARSE;
                            end
                        end else if (state == ACQUIRE) begin
                            if (timer != 0) timer <= timer - 1'b1;
                            else state <= LOCKED;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Register every output so that no decode glitch reaches the analog blocks.
    // The manual codes stay one cycle after manual is cleared, so that hold
    // is already high when the search codes arrive.
    assign manual_codes = manual || manual_previous;

    always_ff @(posedge clk or negedge rst_n_clk) begin
        if (!rst_n_clk) begin
            coarse <= 4'(DEFAULT_COARSE);
            fine   <= 3'(DEFAULT_FINE);
            bias   <= 6'(DEFAULT_BIAS);
            hold   <= 1'b1;
            cp_en  <= 1'b0;
            ldo_en <= 1'b0;
            lock   <= 1'b0;
        end else begin
            coarse <= manual_codes ? manual_coarse : search_coarse;
            fine   <= manual_codes ? manual_fine : search_fine;
            bias   <= manual_codes ? manual_bias : cal_bias;
            hold   <= !pumping || leaving_manual;
            cp_en  <= pumping && !leaving_manual;
            ldo_en <= state != IDLE;
            lock   <= locked && state == LOCKED && !leaving_manual;
        end
    end

endmodule
