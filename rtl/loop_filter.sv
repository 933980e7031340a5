`timescale 1ps/1ps

module loop_filter #(
    parameter int FRACTION = 19
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               preset,
    input  logic        [11:0] preset_word,
    input  logic               freeze,
    input  logic               open_loop,
    input  logic        [11:0] open_word,
    input  logic signed [15:0] shift,
    input  logic               acquire,
    input  logic signed  [5:0] error_half,
    input  logic signed  [5:0] error_coarse,
    input  logic               coarse_valid,
    input  logic        [15:0] track_kp,
    input  logic        [15:0] track_ki,
    input  logic        [15:0] acq_kp,
    input  logic        [15:0] acq_ki,
    input  logic        [15:0] acq_kp_coarse,
    input  logic        [15:0] acq_ki_coarse,
    output logic        [11:0] word_next,
    output logic        [11:0] word,
    output logic        [11:0] integral_word
);

    localparam int STATE = 8 + FRACTION;
    localparam int WIDE = STATE + 7;
    localparam logic signed [WIDE-1:0] TOP = WIDE'((1 << STATE) - 1);

    logic                    use_coarse;
    logic             [15:0] kp;
    logic             [15:0] ki;
    logic signed       [5:0] error;
    logic signed      [22:0] proportional;
    logic signed      [22:0] increment;
    logic signed  [WIDE-1:0] proportional_extended;
    logic signed  [WIDE-1:0] increment_extended;
    logic signed  [WIDE-1:0] proportional_wide;
    logic signed  [WIDE-1:0] increment_wide;
    logic signed  [WIDE-1:0] shift_wide;
    logic signed  [WIDE-1:0] integral_sum;
    logic signed  [WIDE-1:0] output_sum;
    logic        [STATE-1:0] integral;
    logic        [STATE-1:0] integral_next;
    logic             [11:0] word_clamped;

    // gear and error select
    assign use_coarse = acquire && coarse_valid;
    assign error = use_coarse ? error_coarse : error_half;
    assign kp = !acquire ? track_kp : (use_coarse ? acq_kp_coarse : acq_kp);
    assign ki = !acquire ? track_ki : (use_coarse ? acq_ki_coarse : acq_ki);

    // kp carries 12 fractional bits and ki 18 per TDC step, the coarse words 5 fewer per DCO period
    assign proportional = $signed({1'b0, kp}) * error;
    assign increment = $signed({1'b0, ki}) * error;

    assign proportional_extended = {{(WIDE - 23){proportional[22]}}, proportional};
    assign increment_extended = {{(WIDE - 23){increment[22]}}, increment};
    assign proportional_wide = use_coarse ? proportional_extended <<< (FRACTION - 8)
                                          : proportional_extended <<< (FRACTION - 13);
    assign increment_wide = use_coarse ? increment_extended <<< (FRACTION - 14)
                                       : increment_extended <<< (FRACTION - 19);

    // a ring move shifts the integrator by the ring step in the same cycle
    assign shift_wide = {{(WIDE - 16){shift[15]}}, shift} <<< (FRACTION - 4);

    // integrator and output, both held inside 0 .. 256 LSB
    assign integral_sum = $signed({7'd0, integral}) + shift_wide + increment_wide;
    assign integral_next = integral_sum < 0 ? '0 : (integral_sum > TOP ? '1 : integral_sum[STATE-1:0]);
    assign output_sum = $signed({7'd0, integral_next}) + proportional_wide;
    assign word_clamped = output_sum < 0 ? '0 : (output_sum > TOP ? '1 : output_sum[STATE-1 -: 12]);
    assign word_next = preset ? preset_word : (open_loop ? open_word : word_clamped);
    assign integral_word = integral[STATE-1 -: 12];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= STATE'(12'd2048) << (FRACTION - 4);
            word <= 12'd2048;
        end else if (preset) begin
            integral <= STATE'(preset_word) << (FRACTION - 4);
            word <= preset_word;
        end else if (open_loop) begin
            word <= word_next;
        end else if (!freeze) begin
            integral <= integral_next;
            word <= word_next;
        end
    end

endmodule
