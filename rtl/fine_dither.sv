`timescale 1ps/1ps

module fine_dither (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic               closed,
    input  logic        [23:0] integral,
    input  logic signed [31:0] addend,
    input  logic signed [31:0] proportional,
    input  logic        [11:0] word,
    output logic         [7:0] fine
);

    logic        [3:0] residue;
    logic        [3:0] start;
    logic signed [31:0] closed_sum;
    logic       [12:0] word_sum;
    logic        [7:0] fine_next;
    logic        [3:0] residue_next;

    // First-order delta-sigma: the fine code is the integer part of the word plus the residue left by
    // the edges before. A preset starts from no residue, and its fraction carries from the next edge.
    assign start = load ? 4'd0 : residue;

    // in closed loop the filter's three terms are summed here again, so that the dither does not wait for the word
    assign closed_sum = $signed({8'd0, integral}) + addend + proportional + $signed({16'd0, residue, 12'd0});
    assign word_sum = {1'b0, word} + {9'd0, start};

    always_comb begin
        if (closed) begin
            if (closed_sum < 0) {fine_next, residue_next} = '0;
            else if (closed_sum[31:24] != '0) {fine_next, residue_next} = '1;
            else {fine_next, residue_next} = closed_sum[23:12];
        end else begin
            {fine_next, residue_next} = word_sum[12] ? '1 : word_sum[11:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 4'd0;
            fine <= 8'd128;
        end else begin
            residue <= residue_next;
            fine <= fine_next;
        end
    end

endmodule
