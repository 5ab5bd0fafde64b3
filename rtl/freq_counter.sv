// Windowed frequency counter
`timescale 1ns / 1ps

module freq_counter #(
    parameter int SETTLE_CYCLES = 32,
    parameter int COARSE_WINDOW = 256,
    parameter int FINE_WINDOW   = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fine_window,
    input  logic [15:0] cnt_count,
    output logic        done,
    output logic [15:0] count
);

    logic        settling;
    logic        counting;
    logic [15:0] timer;
    logic [15:0] first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settling <= 1'b0;
            counting <= 1'b0;
            timer    <= '0;
            first    <= '0;
            count    <= '0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;

            // Wait for the codes to settle
            if (start) begin
                settling <= 1'b1;
                counting <= 1'b0;
                timer    <= 16'(SETTLE_CYCLES - 1);
            end else if (settling) begin
                if (timer == 0) begin
                    settling <= 1'b0;
                    counting <= 1'b1;
                    first    <= cnt_count;
                    timer    <= fine_window ? 16'(FINE_WINDOW - 1) : 16'(COARSE_WINDOW - 1);
                end else begin
                    timer <= timer - 1'b1;
                end

            // Count cnt_clk edges over the window
            end else if (counting) begin
                if (timer == 0) begin
                    counting <= 1'b0;
                    count    <= cnt_count - first;
                    done     <= 1'b1;
                end else begin
                    timer <= timer - 1'b1;
                end
            end
        end
    end

endmodule
