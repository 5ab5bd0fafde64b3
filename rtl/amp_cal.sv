// Amplitude calibration
`timescale 1ns / 1ps

module amp_cal #(
    parameter int SAR_CYCLES    = 94,
    parameter int SAMPLE_CYCLES = 32,
    parameter int MIN_CODE      = 24,
    parameter int DEFAULT_CODE  = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       clear,
    input  logic       amp_hi,
    output logic [5:0] bias,
    output logic       done,
    output logic       cal_fail
);

    logic        active;
    logic        waiting;
    logic        seen;
    logic [15:0] timer;
    logic [5:0]  result;
    logic [5:0]  mask;
    logic [5:0]  trial;

    assign trial = result | mask;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active   <= 1'b0;
            waiting  <= 1'b0;
            seen     <= 1'b0;
            timer    <= '0;
            result   <= '0;
            mask     <= '0;
            bias     <= 6'(DEFAULT_CODE);
            done     <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            if (clear) cal_fail <= 1'b0;

            // Return the default code when the search is left before it ends,
            // so that no trial code stays on the tail
            if (!run) begin
                active  <= 1'b0;
                waiting <= 1'b0;
                done    <= 1'b0;
                if (active && !done) bias <= 6'(DEFAULT_CODE);

            // Start from the top bit
            end else if (!active) begin
                active   <= 1'b1;
                waiting  <= 1'b0;
                done     <= 1'b0;
                cal_fail <= 1'b0;
                result   <= '0;
                mask     <= 6'b100000;

            // Watch amp_hi over the end of the bit time
            end else if (waiting) begin
                if (timer < 16'(SAMPLE_CYCLES) && amp_hi) seen <= 1'b1;
                if (timer == 0) begin
                    waiting <= 1'b0;
                    if (!(seen || amp_hi)) result <= trial;
                    mask <= mask >> 1;
                end else begin
                    timer <= timer - 1'b1;
                end

            // Finish, falling back to the default code if no code sits at the edge
            end else if (mask == 0) begin
                if (!done) begin
                    done <= 1'b1;
                    if (result < 6'(MIN_CODE) || result == 6'd63) begin
                        cal_fail <= 1'b1;
                        bias     <= 6'(DEFAULT_CODE);
                    end else begin
                        bias <= result;
                    end
                end

            // Keep a bit whose trial lies under the minimum without trying it,
            // because such a code may not start the oscillator on the top band
            end else if (trial < 6'(MIN_CODE)) begin
                result <= trial;
                mask   <= mask >> 1;

            // Try the next bit
            end else begin
                bias    <= trial;
                waiting <= 1'b1;
                seen    <= 1'b0;
                timer   <= 16'(SAR_CYCLES - 1);
            end
        end
    end

endmodule
