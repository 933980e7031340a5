`timescale 1ps/1fs

// d_cosim maps its node lists onto these vectors MSB first:
//   in  = {ref, clk_ref, clk_done, therm[7:0], tlead, coarse[4:0]}
//   out = {dco_clk, div, hold, fine[7:0], fine_word[11:0]}
module loop_settle
    import model_params::*;
(
    input  logic [16:0] in,
    output logic [22:0] out
);

    logic        ref_clk;
    logic        clk_ref;
    logic        clk_done;
    logic  [7:0] therm;
    logic        tlead;
    logic  [4:0] coarse;
    logic  [7:0] fine;
    logic [11:0] fine_word;
    logic  [5:0] ring_en;
    logic  [2:0] stage_sel;
    logic        hold;
    logic        dco_clk;
    logic        div;

    // ngspice reads a plusarg with a file name as a parameter, so the file name is fixed
    string params = "settle.params";

    assign {ref_clk, clk_ref, clk_done, therm, tlead, coarse} = in;
    assign out = {dco_clk, div, hold, fine, fine_word};

    // The model's 1 fs precision would make %t print femtoseconds, and the trace is read in ps.
    initial begin
        $timeformat(-12, 0, "", 0);
        read_params(params);
    end

    loop_logic logic_wrapper (
        .in  ({clk_ref, clk_done, therm, tlead, coarse}),
        .out ({fine, ring_en, stage_sel, hold, fine_word})
    );

    dco_path_model oscillator (
        .stage_sel (stage_sel),
        .ring_en   (ring_en),
        .fine      (fine),
        .ref_clk   (ref_clk),
        .hold      (hold),
        .sleep     (1'b0),
        .ratio_in  (4'bx),
        .dco_clk   (dco_clk),
        .div       (div)
    );

endmodule
