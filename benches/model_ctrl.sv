// Controller wrapper for co-simulation
`timescale 1ns / 1ps

// d_cosim hands over one input and one output vector, bit 0 first in the
// deck's node lists. The register port is held idle, so the controller runs
// from its reset values.
module model_ctrl (
    input  wire [0:4]  inputs,
    output wire [0:24] outputs
);

    wire [7:0] reg_rdata;
    wire [3:0] coarse;
    wire [2:0] fine;
    wire [5:0] bias;
    wire       hold;
    wire       cp_en;
    wire       ldo_en;
    wire       lock;

    ctrl core (
        .clk      (inputs[0]),
        .cnt_clk  (inputs[1]),
        .rst_n    (inputs[2]),
        .amp_hi   (inputs[3]),
        .pe       (inputs[4]),
        .reg_addr (4'd0),
        .reg_wdata(8'd0),
        .reg_we   (1'b0),
        .reg_rdata(reg_rdata),
        .coarse   (coarse),
        .fine     (fine),
        .bias     (bias),
        .hold     (hold),
        .cp_en    (cp_en),
        .ldo_en   (ldo_en),
        .lock     (lock)
    );

    assign outputs = {coarse, fine, bias, hold, cp_en, ldo_en, lock, reg_rdata};

endmodule
