`timescale 1ps/1fs

module retime_model
    import model_params::*;
(
    input  logic dco_clk,
    input  logic div,
    output logic clk_dig
);

    initial clk_dig = 1'b0;

    always @(posedge dco_clk) clk_dig <= #(retime_delay_ps) div;

endmodule
