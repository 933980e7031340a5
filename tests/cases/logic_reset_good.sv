`timescale 1ps/1ps

// a small stand-in with the product's ports, for the reset test's own tests

module pll_logic (
    input  logic        clk_ref,
    input  logic        clk_dig,
    input  logic        clk_done,
    input  logic        rst_n,
    input  logic  [7:0] therm,
    input  logic        tlead,
    input  logic  [4:0] coarse,
    input  logic        reg_write,
    input  logic  [3:0] reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic  [7:0] fine,
    output logic  [5:0] ring_en,
    output logic  [2:0] stage_sel,
    output logic  [3:0] ratio,
    output logic        hold,
    output logic        sleep,
    output logic        lock,
    output logic        cal_fail
);

    logic [1:0] control;
    logic [1:0] ref_sync;
    logic [1:0] dig_sync;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ref_sync <= '0;
            control <= '0;
            ratio <= 4'd12;
        end else begin
            ref_sync <= {ref_sync[0], 1'b1};
            if (reg_write && ref_sync[1] && reg_addr == 4'd0) control <= reg_wdata[1:0];
            if (reg_write && ref_sync[1] && reg_addr == 4'd1) ratio <= reg_wdata[3:0];
        end
    end

    always_ff @(posedge clk_dig or negedge rst_n) begin
        if (!rst_n) begin
            dig_sync <= '0;
            fine <= 8'd128;
            lock <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            dig_sync <= {dig_sync[0], control[0]};
            if (dig_sync[1]) fine <= tlead ? fine - 8'(therm[0]) : fine + 8'(therm[0]);
            lock <= dig_sync[1] && therm[3:0] == 4'd0;
            if (dig_sync[1] && coarse == 5'd31) cal_fail <= 1'b1;
        end
    end

    assign ring_en = 6'b000001;
    assign stage_sel = 3'b100;
    assign hold = !control[0];
    assign sleep = !control[0] || control[1];

    always_comb begin
        case (reg_addr)
            4'd0: reg_rdata = 16'(control);
            4'd1: reg_rdata = 16'(ratio);
            4'd2: reg_rdata = 16'({cal_fail, lock});
            4'd3: reg_rdata = 16'(fine);
            default: reg_rdata = '0;
        endcase
    end

endmodule
