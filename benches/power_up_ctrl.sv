// Controller wrapper for the power-up bench
`timescale 1ns / 1ps

// d_cosim hands over one input and one output vector, bit 0 first in the
// deck's node lists. While the restart input is high, every clk edge writes
// CTRL with enable, restart and auto_relock set. The state leaves through a
// hierarchical reference so that the bench can see where an event lands.
module power_up_ctrl #(
    parameter int SOFTSTART_CYCLES = 1250,
    parameter int SETTLE_CYCLES    = 32,
    parameter int COARSE_WINDOW    = 256,
    parameter int FINE_WINDOW      = 1024
) (
    input  wire [0:5] inputs,
    output wire [0:4] outputs
);

    wire       ldo_en;
    wire       lock;
    wire [2:0] state;

    ctrl #(
        .SOFTSTART_CYCLES(SOFTSTART_CYCLES),
        .SETTLE_CYCLES   (SETTLE_CYCLES),
        .COARSE_WINDOW   (COARSE_WINDOW),
        .FINE_WINDOW     (FINE_WINDOW)
    ) core (
        .clk      (inputs[0]),
        .cnt_clk  (inputs[1]),
        .rst_n    (inputs[2]),
        .amp_hi   (inputs[3]),
        .pe       (inputs[4]),
        .reg_addr (4'd0),
        .reg_wdata(8'b0000_0111),
        .reg_we   (inputs[5]),
        .reg_rdata(),
        .coarse   (),
        .fine     (),
        .bias     (),
        .hold     (),
        .cp_en    (),
        .ldo_en   (ldo_en),
        .lock     (lock)
    );

    assign state   = core.state;
    assign outputs = {ldo_en, lock, state};

endmodule
