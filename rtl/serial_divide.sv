`timescale 1ps/1ps

module serial_divide #(
    parameter int WIDTH = 28
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [19:0] constant,
    input  logic  [7:0] factor,
    input  logic  [7:0] divisor,
    output logic [15:0] quotient,
    output logic        busy
);

    logic [WIDTH-1:0] numerator;
    logic [WIDTH-1:0] bits;
    logic       [7:0] remainder;
    logic       [8:0] trial;
    logic       [7:0] multiplier;
    logic       [4:0] count;
    logic             multiplying;
    logic             overflow;

    // constant times factor, one factor bit a cycle, then restoring division, one quotient bit a cycle
    assign trial = {remainder, numerator[WIDTH-1]};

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
            count <= 5'd8;
            multiplying <= 1'b1;
            overflow <= divisor == 8'd0;
            busy <= 1'b1;
        end else if (busy && multiplying) begin
            if (multiplier[0]) begin
                {overflow, numerator} <= {overflow, numerator} + {1'b0, bits};
            end
            bits <= bits << 1;
            multiplier <= multiplier >> 1;
            count <= count - 5'd1;
            if (count == 5'd1) begin
                multiplying <= 1'b0;
                count <= 5'(WIDTH);
                bits <= '0;
            end
        end else if (busy) begin
            if (trial >= {1'b0, divisor}) begin
                remainder <= 8'(trial - {1'b0, divisor});
                bits <= {bits[WIDTH-2:0], 1'b1};
            end else begin
                remainder <= trial[7:0];
                bits <= {bits[WIDTH-2:0], 1'b0};
            end
            numerator <= numerator << 1;
            count <= count - 5'd1;
            if (count == 5'd1) busy <= 1'b0;
        end
    end

    assign quotient = (overflow || bits[WIDTH-1:16] != '0) ? 16'hffff : bits[15:0];

endmodule
