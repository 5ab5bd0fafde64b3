// Lock and loss-of-lock detector
`timescale 1ns / 1ps

module lock_detect #(
    parameter int LOCK_CYCLES = 256,
    parameter int LOL_CYCLES  = 8,
    parameter int SLIP_COUNTS = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        pe,
    input  logic [15:0] difference,
    output logic        lock,
    output logic        lost
);

    logic [15:0] clean;
    logic [7:0]  flagged;
    logic [15:0] reference;
    logic [15:0] drift;
    logic        slip;

    // The sampled count may sit one either side of the true one when a cnt_clk
    // edge meets the clk edge, so only a change of SLIP_COUNTS or more is a slip.
    assign drift = difference - reference;
    assign slip  = $signed(drift) >= SLIP_COUNTS || $signed(drift) <= -SLIP_COUNTS;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean     <= '0;
            flagged   <= '0;
            reference <= '0;
            lock      <= 1'b0;
            lost      <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (!run) begin
                clean   <= '0;
                flagged <= '0;
                lock    <= 1'b0;

            // Count clean cycles up to lock, and latch the count difference there
            end else if (!lock) begin
                if (pe) begin
                    clean <= '0;
                end else if (clean == 16'(LOCK_CYCLES - 1)) begin
                    lock      <= 1'b1;
                    flagged   <= '0;
                    reference <= difference;
                end else begin
                    clean <= clean + 1'b1;
                end

            // Drop lock on a run of flagged cycles or a cycle slip
            end else if (slip || (pe && flagged == 8'(LOL_CYCLES - 1))) begin
                lock    <= 1'b0;
                lost    <= 1'b1;
                clean   <= '0;
                flagged <= '0;
            end else begin
                flagged <= pe ? flagged + 1'b1 : '0;
            end
        end
    end

endmodule
