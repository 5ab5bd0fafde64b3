// Coarse and fine band search
`timescale 1ns / 1ps

module band_search #(
    parameter int SETTLE_CYCLES  = 32,
    parameter int COARSE_WINDOW  = 256,
    parameter int FINE_WINDOW    = 1024,
    parameter int DEFAULT_COARSE = 8,
    parameter int DEFAULT_FINE   = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        clear,
    input  logic [15:0] cnt_count,
    output logic [3:0]  coarse,
    output logic [2:0]  fine,
    output logic        fine_phase,
    output logic        done,
    output logic        search_fail,
    output logic [15:0] last_count
);

    typedef enum logic [1:0] {
        MEASURE,
        EDGE,
        FINISHED
    } step_t;

    step_t       step;
    logic        active;
    logic        start;
    logic        measured;
    logic [15:0] count;
    logic [3:0]  result;
    logic [3:0]  mask;
    logic [15:0] kept_count;
    logic [15:0] rejected_count;
    logic        kept_valid;
    logic        kept_halved;
    logic        rejected_valid;

    logic [15:0] window;
    logic [3:0]  top_code;
    logic        halved;
    logic        too_fast;
    logic        divider_fault;
    logic [3:0]  result_next;
    logic [3:0]  mask_next;
    logic [15:0] kept_next;
    logic [15:0] rejected_next;
    logic        kept_valid_next;
    logic        kept_halved_next;
    logic        rejected_valid_next;
    logic [15:0] fast_distance;
    logic [15:0] slow_distance;
    logic [3:0]  chosen;

    freq_counter #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .COARSE_WINDOW(COARSE_WINDOW),
        .FINE_WINDOW  (FINE_WINDOW)
    ) counter (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .fine_window(fine_phase),
        .cnt_count  (cnt_count),
        .done       (measured),
        .count      (count)
    );

    // Judge the count of the band just measured
    assign window   = fine_phase ? 16'(FINE_WINDOW) : 16'(COARSE_WINDOW);
    assign top_code = fine_phase ? 4'd7 : 4'd15;

    // A count under three quarters of the window means under 3.0 GHz, below
    // every band of the bank. The divider feeding cnt_clk gives such a count
    // when it halves a band faster than it can follow (any band up to 6 GHz),
    // so the band is judged too fast and the search moves to higher codes.
    assign halved   = count < (window >> 1) + (window >> 2);
    assign too_fast = count > window || halved;

    // A higher code always gives a lower frequency, so a count that rises with
    // the code by two or more means that the divider has dropped edges too.
    assign divider_fault = halved
                         || (kept_valid && !kept_halved && count > kept_count + 16'd1)
                         || (rejected_valid && count + 16'd1 < rejected_count);

    // Update the successive approximation
    assign result_next         = (step == MEASURE && too_fast) ? result | mask : result;
    assign mask_next           = mask >> 1;
    assign kept_next           = too_fast ? count : kept_count;
    assign kept_valid_next     = kept_valid || too_fast;
    assign kept_halved_next    = too_fast ? halved : kept_halved;
    assign rejected_next       = too_fast ? rejected_count : count;
    assign rejected_valid_next = rejected_valid || !too_fast;

    // Pick the final band, or the range edge that the target lies beyond.
    // A halved count says nothing about the distance, so the slow band wins.
    assign fast_distance = kept_next - window;
    assign slow_distance = window - rejected_next;

    always_comb begin
        if (!rejected_valid_next) chosen = top_code;
        else if (!kept_valid_next) chosen = '0;
        else if (kept_halved_next || slow_distance < fast_distance) chosen = result_next + 1'b1;
        else chosen = result_next;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= FINISHED;
            active         <= 1'b0;
            start          <= 1'b0;
            coarse         <= 4'(DEFAULT_COARSE);
            fine           <= 3'(DEFAULT_FINE);
            fine_phase     <= 1'b0;
            done           <= 1'b0;
            search_fail    <= 1'b0;
            last_count     <= '0;
            result         <= '0;
            mask           <= '0;
            kept_count     <= '0;
            rejected_count <= '0;
            kept_valid     <= 1'b0;
            kept_halved    <= 1'b0;
            rejected_valid <= 1'b0;
        end else begin
            start <= 1'b0;
            if (clear) search_fail <= 1'b0;

            if (!run) begin
                active     <= 1'b0;
                fine_phase <= 1'b0;
                done       <= 1'b0;

            // Begin with the middle coarse band and the middle fine code
            end else if (!active) begin
                active         <= 1'b1;
                step           <= MEASURE;
                fine_phase     <= 1'b0;
                done           <= 1'b0;
                search_fail    <= 1'b0;
                result         <= '0;
                mask           <= 4'b1000;
                coarse         <= 4'b1000;
                fine           <= 3'(DEFAULT_FINE);
                kept_valid     <= 1'b0;
                kept_halved    <= 1'b0;
                rejected_valid <= 1'b0;
                start          <= 1'b1;

            end else if (measured) begin
                last_count     <= count;
                result         <= result_next;
                mask           <= mask_next;
                kept_count     <= kept_next;
                rejected_count <= rejected_next;
                kept_valid     <= kept_valid_next;
                kept_halved    <= kept_halved_next;
                rejected_valid <= rejected_valid_next;
                if (divider_fault) search_fail <= 1'b1;

                // Try the next bit
                if (step == MEASURE && mask_next != 0) begin
                    if (fine_phase) fine <= 3'(result_next | mask_next);
                    else coarse <= result_next | mask_next;
                    start <= 1'b1;

                // Count band 0, the one band that the search never tries
                end else if (step == MEASURE && !kept_valid_next) begin
                    step <= EDGE;
                    if (fine_phase) fine <= '0;
                    else coarse <= '0;
                    start <= 1'b1;

                // Keep the nearer of the two bands around the target
                end else begin
                    if (!rejected_valid_next || !kept_valid_next) search_fail <= 1'b1;

                    if (fine_phase) begin
                        fine <= chosen[2:0];
                        step <= FINISHED;
                        done <= 1'b1;
                    end else begin
                        coarse         <= chosen;
                        fine_phase     <= 1'b1;
                        step           <= MEASURE;
                        result         <= '0;
                        mask           <= 4'b0100;
                        fine           <= 3'b100;
                        kept_valid     <= 1'b0;
                        kept_halved    <= 1'b0;
                        rejected_valid <= 1'b0;
                        start          <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
