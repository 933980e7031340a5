`timescale 1ps/1ps

module pll_registers (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic  [3:0] reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        busy,
    input  logic  [3:0] state,
    input  logic  [2:0] passes,
    input  logic [13:0] codes,
    input  logic [11:0] ring_step,
    input  logic  [2:0] mantissa,
    input  logic  [2:0] exponent,
    input  logic [15:0] gain,
    input  logic  [2:0] lock_window,
    input  logic [15:0] period,
    output logic        enable,
    output logic        standby,
    output logic  [3:0] ratio_value,
    output logic [15:0] reg_rdata
);

    logic refused;

    // writes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            standby <= 1'b0;
            ratio_value <= 4'd12;
            refused <= 1'b0;
        end else if (reg_write) begin
            case (reg_addr)
                4'd0: {standby, enable} <= reg_wdata[1:0];
                4'd1: begin
                    if (reg_wdata[3:0] >= 4'd8 && reg_wdata[3:0] <= 4'd12 && reg_wdata[15:4] == '0) begin
                        ratio_value <= reg_wdata[3:0];
                        refused <= 1'b0;
                    end else begin
                        refused <= 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    // The results are read straight from the done domain. Apart from the codes, which come from a
    // snapshot, they change only during calibration and once after each ring move.
    always_comb begin
        case (reg_addr)
            4'd0: reg_rdata = {14'd0, standby, enable};
            4'd1: reg_rdata = {12'd0, ratio_value};
            4'd2: reg_rdata = {5'd0, passes, state, refused, busy, cal_fail, lock};
            4'd3: reg_rdata = {2'd0, codes};
            4'd4: reg_rdata = {4'd0, ring_step};
            4'd5: reg_rdata = {9'd0, exponent, 1'b0, mantissa};
            4'd6: reg_rdata = gain;
            4'd7: reg_rdata = {1'b0, lock_window, period[15:12] != 4'd0 ? 12'hfff : period[11:0]};
            default: reg_rdata = '0;
        endcase
    end

endmodule
