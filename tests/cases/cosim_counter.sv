// Counter for the co-simulation order test
`timescale 1ns / 1ps

module cosim_counter (
    input  wire [0:1] inputs,
    output wire [0:3] outputs
);

    reg [3:0] count;

    always @(posedge inputs[0] or negedge inputs[1])
        if (!inputs[1]) count <= 4'd0;
        else count <= count + 4'd1;

    assign outputs = count;

endmodule
