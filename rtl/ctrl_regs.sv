// Controller register block
`timescale 1ns / 1ps

module ctrl_regs #(
    parameter int DEFAULT_COARSE = 8,
    parameter int DEFAULT_FINE   = 4,
    parameter int DEFAULT_BIAS   = 40
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        search_fail,
    input  logic [2:0]  state,
    input  logic [3:0]  coarse,
    input  logic [2:0]  fine,
    input  logic [5:0]  bias,
    input  logic [15:0] last_count,
    output logic        enable,
    output logic        restart,
    output logic        auto_relock,
    output logic        manual,
    output logic        lol_clear,
    output logic [3:0]  manual_coarse,
    output logic [2:0]  manual_fine,
    output logic [5:0]  manual_bias
);

    // Register addresses
    localparam logic [3:0] CTRL       = 4'd0;
    localparam logic [3:0] STATUS     = 4'd1;
    localparam logic [3:0] COARSE     = 4'd2;
    localparam logic [3:0] FINE       = 4'd3;
    localparam logic [3:0] BIAS       = 4'd4;
    localparam logic [3:0] COUNT_LOW  = 4'd5;
    localparam logic [3:0] COUNT_HIGH = 4'd6;

    // Write port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            restart       <= 1'b0;
            auto_relock   <= 1'b1;
            manual        <= 1'b0;
            lol_clear     <= 1'b0;
            manual_coarse <= 4'(DEFAULT_COARSE);
            manual_fine   <= 3'(DEFAULT_FINE);
            manual_bias   <= 6'(DEFAULT_BIAS);
        end else begin
            restart   <= 1'b0;
            lol_clear <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        enable      <= reg_wdata[0];
                        restart     <= reg_wdata[1];
                        auto_relock <= reg_wdata[2];
                        manual      <= reg_wdata[3];
                    end
                    STATUS: lol_clear <= reg_wdata[1];
                    COARSE: manual_coarse <= reg_wdata[3:0];
                    FINE:   manual_fine   <= reg_wdata[2:0];
                    BIAS:   manual_bias   <= reg_wdata[5:0];
                    default: ;
                endcase
            end
        end
    end

    // Read port, one cycle after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CTRL:       reg_rdata <= {4'b0, manual, auto_relock, 1'b0, enable};
                STATUS:     reg_rdata <= {1'b0, state, search_fail, cal_fail, lol, lock};
                COARSE:     reg_rdata <= {4'b0, coarse};
                FINE:       reg_rdata <= {5'b0, fine};
                BIAS:       reg_rdata <= {2'b0, bias};
                COUNT_LOW:  reg_rdata <= last_count[7:0];
                COUNT_HIGH: reg_rdata <= last_count[15:8];
                default:    reg_rdata <= '0;
            endcase
        end
    end

endmodule
