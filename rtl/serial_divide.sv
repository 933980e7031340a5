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

    logic [WIDTH-1:0] value;
    logic       [7:0] remainder;
    logic       [7:0] multiplier;
    logic       [4:0] count;
    logic             multiplying;
    logic             overflow;
    logic       [8:0] trial;
    logic             fits;

    // constant times factor a bit a cycle, from the top, then a restoring division a bit a cycle,
    // with the quotient shifting in where the product shifts out
    assign trial = {remainder, value[WIDTH-1]};
    assign fits = trial >= {1'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            value <= '0;
            remainder <= '0;
            multiplier <= '0;
            count <= '0;
            multiplying <= 1'b0;
            overflow <= 1'b0;
            busy <= 1'b0;
        end else if (start) begin
            value <= '0;
            remainder <= '0;
            multiplier <= factor;
            count <= 5'd8;
            multiplying <= 1'b1;
            overflow <= divisor == 8'd0;
            busy <= 1'b1;
        end else if (busy && multiplying) begin
            value <= (value << 1) + (multiplier[7] ? WIDTH'(constant) : '0);
            multiplier <= multiplier << 1;
            count <= count - 5'd1;
            if (count == 5'd1) begin
                multiplying <= 1'b0;
                count <= 5'(WIDTH);
            end
        end else if (busy) begin
            remainder <= fits ? 8'(trial - {1'b0, divisor}) : trial[7:0];
            value <= {value[WIDTH-2:0], fits};
            count <= count - 5'd1;
            if (count == 5'd1) busy <= 1'b0;
        end
    end

    if (WIDTH > 16) begin : saturate
        assign quotient = (overflow || value[WIDTH-1:16] != '0) ? 16'hffff : value[15:0];
    end else begin : saturate
        assign quotient = overflow ? 16'hffff : value[15:0];
    end

endmodule
