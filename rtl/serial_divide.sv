`timescale 1ps/1ps

module serial_divide #(
    parameter int CONSTANT_BITS = 20
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [CONSTANT_BITS-1:0] constant,
    input  logic  [7:0] factor,
    input  logic  [7:0] divisor,
    output logic [15:0] quotient,
    output logic        busy
);

    localparam int WIDTH = CONSTANT_BITS + 8;

    logic [WIDTH-1:0] numerator;
    logic [WIDTH-1:0] bits;
    logic       [7:0] remainder;
    logic       [7:0] remainder_middle;
    logic       [7:0] remainder_next;
    logic             quotient_high;
    logic             quotient_low;
    logic       [7:0] multiplier;
    logic       [4:0] count;
    logic             multiplying;
    logic             overflow;
    logic [WIDTH-1:0] partial;

    // two restoring steps a cycle
    function automatic logic [8:0] restore(input logic [7:0] left, input logic next_bit, input logic [7:0] by);
        logic [8:0] trial;
        trial = {left, next_bit};
        if (trial >= {1'b0, by}) return {1'b1, 8'(trial - {1'b0, by})};
        return {1'b0, trial[7:0]};
    endfunction

    assign {quotient_high, remainder_middle} = restore(remainder, numerator[WIDTH-1], divisor);
    assign {quotient_low, remainder_next} = restore(remainder_middle, numerator[WIDTH-2], divisor);

    // constant times two factor bits a cycle, which cannot overflow WIDTH
    assign partial = numerator + (multiplier[0] ? bits : '0) + (multiplier[1] ? {bits[WIDTH-2:0], 1'b0} : '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            numerator <= '0;
            bits <= '0;
            remainder <= '0;
            multiplier <= '0;
            count <= '0;
            multiplying <= 1'b0;
            overflow <= 1'b0;
            busy <= 1'b0;
        end else if (start) begin
            numerator <= '0;
            bits <= WIDTH'(constant);
            remainder <= '0;
            multiplier <= factor;
            count <= 5'd4;
            multiplying <= 1'b1;
            overflow <= divisor == 8'd0;
            busy <= 1'b1;
        end else if (busy && multiplying) begin
            numerator <= partial;
            bits <= bits << 2;
            multiplier <= multiplier >> 2;
            count <= count - 5'd1;
            if (count == 5'd1) begin
                multiplying <= 1'b0;
                count <= 5'(WIDTH / 2);
                bits <= '0;
            end
        end else if (busy) begin
            remainder <= remainder_next;
            bits <= {bits[WIDTH-3:0], quotient_high, quotient_low};
            numerator <= numerator << 2;
            count <= count - 5'd1;
            if (count == 5'd1) busy <= 1'b0;
        end
    end

    if (WIDTH > 16) begin : saturate
        assign quotient = (overflow || bits[WIDTH-1:16] != '0) ? 16'hffff : bits[15:0];
    end else begin : saturate
        assign quotient = overflow ? 16'hffff : bits[15:0];
    end

endmodule
