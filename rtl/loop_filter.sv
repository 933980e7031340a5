`timescale 1ps/1ps

module loop_filter #(
    parameter int TRACK_KI_SHIFT = 6,
    parameter int FAST_KI_SHIFT = 5
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic        [11:0] preset_word,
    input  logic               update,
    input  logic               open_loop,
    input  logic        [11:0] open_word,
    input  logic signed [15:0] shift,
    input  logic               acquire,
    input  logic               fast,
    input  logic         [2:0] mantissa,
    input  logic         [2:0] exponent,
    input  logic signed  [5:0] error_half,
    input  logic signed  [5:0] error_coarse,
    input  logic               coarse_valid,
    output logic        [23:0] integral,
    output logic signed [31:0] addend,
    output logic signed [31:0] proportional,
    output logic        [11:0] word,
    output logic        [11:0] integral_word
);

    // integrator of 8 integer and 16 fractional LSB bits
    localparam int STATE = 24;
    localparam int WIDE = 32;

    logic                    use_coarse;
    logic                    moving;
    logic signed       [5:0] error;
    logic signed       [9:0] product;
    logic signed      [19:0] scaled;
    logic signed  [WIDE-1:0] integral_sum;
    logic signed  [WIDE-1:0] word_sum;
    logic        [STATE-1:0] integral_next;
    logic             [11:0] word_clamped;
    logic             [11:0] word_next;

    assign use_coarse = acquire && coarse_valid;
    assign error = use_coarse ? error_coarse : error_half;

    // Kp = (1 + mantissa / 8) 2^-exponent LSB per TDC step, on an error in half steps
    assign product = (10'(error) <<< 3) + (mantissa[2] ? 10'(error) <<< 2 : '0)
                     + (mantissa[1] ? 10'(error) <<< 1 : '0) + (mantissa[0] ? 10'(error) : '0);
    assign scaled = (20'(product) <<< 9) >>> exponent;

    // fast gear doubles Kp, and a coarse count weighs 64 steps a DCO period
    always_comb begin
        proportional = WIDE'(scaled) <<< 3;
        if (fast) proportional = proportional <<< 1;
        if (use_coarse) proportional = proportional <<< 7;
    end

    // A ring move shifts the integrator by the ring step, given in 1/16 LSB, in place of that cycle's
    // increment, so that one adder serves both.
    assign moving = shift != 16'sd0;
    assign addend = moving ? WIDE'(shift) <<< 12
                           : (fast ? proportional >>> FAST_KI_SHIFT : proportional >>> TRACK_KI_SHIFT);
    assign integral_sum = $signed({8'd0, integral}) + addend;
    assign integral_next = integral_sum < 0 ? '0 : (integral_sum[WIDE-1:STATE] != '0 ? '1 : integral_sum[STATE-1:0]);

    // The word adds all three terms in one sum, so that no adder waits for another, and so does the
    // dither with its residue. The two clamps differ from clamping the integral first only at the rails.
    assign word_sum = $signed({8'd0, integral}) + addend + proportional;
    assign word_clamped = word_sum < 0 ? '0 : (word_sum[WIDE-1:STATE] != '0 ? '1 : word_sum[STATE-1 -: 12]);
    assign word_next = load ? preset_word : (open_loop ? open_word : word_clamped);
    assign integral_word = integral[STATE-1 -: 12];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= STATE'(12'd2048) << 12;
            word <= 12'd2048;
        end else if (load) begin
            integral <= STATE'(preset_word) << 12;
            word <= preset_word;
        end else if (update) begin
            if (!open_loop) integral <= integral_next;
            word <= word_next;
        end
    end

endmodule
