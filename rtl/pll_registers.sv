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
    input  logic        update,
    input  logic [13:0] dig_codes,
    input  logic [15:0] dig_ring_step,
    input  logic [15:0] dig_track_kp,
    input  logic [15:0] dig_track_ki,
    input  logic [15:0] dig_gain,
    input  logic  [2:0] dig_passes,
    input  logic [14:0] dig_window,
    output logic        enable,
    output logic        standby,
    output logic  [3:0] ratio_value,
    output logic [15:0] reg_rdata
);

    logic        refused;
    logic [13:0] codes;
    logic [15:0] ring_step;
    logic [15:0] track_kp;
    logic [15:0] track_ki;
    logic [15:0] gain;
    logic  [2:0] passes;
    logic [14:0] window;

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

    // copies of the loop results, taken while the snapshot is steady
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            codes <= '0;
            ring_step <= '0;
            track_kp <= '0;
            track_ki <= '0;
            gain <= '0;
            passes <= '0;
            window <= '0;
        end else if (update) begin
            codes <= dig_codes;
            ring_step <= dig_ring_step;
            track_kp <= dig_track_kp;
            track_ki <= dig_track_ki;
            gain <= dig_gain;
            passes <= dig_passes;
            window <= dig_window;
        end
    end

    always_comb begin
        case (reg_addr)
            4'd0: reg_rdata = {14'd0, standby, enable};
            4'd1: reg_rdata = {12'd0, ratio_value};
            4'd2: reg_rdata = {5'd0, passes, state, refused, busy, cal_fail, lock};
            4'd3: reg_rdata = {2'd0, codes};
            4'd4: reg_rdata = ring_step;
            4'd5: reg_rdata = track_kp;
            4'd6: reg_rdata = track_ki;
            4'd7: reg_rdata = gain;
            4'd8: reg_rdata = {1'b0, window};
            default: reg_rdata = '0;
        endcase
    end

endmodule
