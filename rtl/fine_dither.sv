`timescale 1ps/1ps

module fine_dither (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        preset,
    input  logic        freeze,
    input  logic [11:0] word_next,
    output logic  [7:0] fine
);

    logic [4:0] sum;
    logic [3:0] residue;

    // first-order delta-sigma: the carry of the fraction accumulator adds one LSB
    assign sum = {1'b0, residue} + {1'b0, word_next[3:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 4'd0;
            fine <= 8'd128;
        end else if (preset) begin
            residue <= 4'd0;
            fine <= word_next[11:4];
        end else if (!freeze) begin
            residue <= sum[3:0];
            fine <= (sum[4] && word_next[11:4] != 8'hff) ? word_next[11:4] + 8'd1 : word_next[11:4];
        end
    end

endmodule
