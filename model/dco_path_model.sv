`timescale 1ps/1fs

module dco_path_model
    import model_params::*;
(
    input  logic [2:0] stage_sel,
    input  logic [5:0] ring_en,
    input  logic [7:0] fine,
    input  logic       ref_clk,
    input  logic       hold,
    input  logic       sleep,
    input  logic [3:0] ratio_in,
    output logic       dco_clk,
    output logic       div
);

    logic [7:0] fine_dco;
    logic [5:0] ring_dco;
    logic [2:0] stage_dco;

    // codes reach the DCO through the logic's output delay and the code buffers
    // The copy is taken again 1 ps after time zero, because the preset can settle at time
    // zero before this block waits on it and would then never reach the DCO.
    event codes_settled;

    initial #1 -> codes_settled;

    always @(fine or ring_en or stage_sel or codes_settled) begin
        fine_dco <= #(update_delay_ps) fine;
        ring_dco <= #(update_delay_ps) ring_en;
        stage_dco <= #(update_delay_ps) stage_sel;
    end

    dco_model dco (
        .stage_sel (stage_dco),
        .ring_en   (ring_dco),
        .fine      (fine_dco),
        .ref_clk   (ref_clk),
        .hold      (hold),
        .sleep     (sleep),
        .dco_clk   (dco_clk)
    );

    divider_model divider (
        .dco_clk  (dco_clk),
        .ref_clk  (ref_clk),
        .hold     (hold),
        .ratio_in (ratio_in),
        .div      (div)
    );

endmodule
