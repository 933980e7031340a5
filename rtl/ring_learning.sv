`timescale 1ps/1ps

module ring_learning #(
    parameter logic [11:0] RING_STEP_GUESS = 12'd1856
) (
    input  logic               clk_done,
    input  logic               rst_n,
    input  logic               run_n,
    input  logic               restart,
    input  logic               live,
    input  logic               calibrate,
    input  logic        [11:0] integral_word,
    input  logic               six_rings,
    input  logic               one_ring,
    input  logic         [2:0] rings,
    input  logic               three_stages,
    input  logic               settled,
    input  logic               frozen_ready,
    input  logic               lock,
    input  logic               end_seen,
    input  logic               trim_again,
    input  logic               trim_passed,
    input  logic               trim_failed,
    input  logic               scale_ready,
    input  logic               sweep_done,
    input  logic               sweep_fail,
    input  logic               window_known,
    input  logic         [2:0] lock_window,
    output logic               trim_start,
    output logic               sweep_start,
    output logic               acquire,
    output logic               boost,
    output logic               ring_up,
    output logic               ring_down,
    output logic signed [15:0] shift,
    output logic        [11:0] ring_step,
    output logic               lock_allowed,
    output logic               end_allowed,
    output logic               done,
    output logic               trim_fail
);

    localparam logic [3:0] WAIT = 4'd0;
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] TRIM = 4'd2;
    localparam logic [3:0] SWEEP = 4'd3;
    localparam logic [3:0] CLOSE = 4'd4;
    localparam logic [3:0] FINISH = 4'd5;
    localparam logic [3:0] ACQUIRE = 4'd6;
    localparam logic [3:0] TRACK = 4'd7;
    localparam logic [3:0] FAILED = 4'd8;

    localparam int SETTLE_LIMIT = 1023;
    localparam int LEARN_LIMIT = 255;
    localparam int REFINE_LIMIT = 255;
    localparam logic [11:0] CENTRE = 12'd2048;
    localparam logic [11:0] EDGE_MARGIN = 12'd128;

    logic  [3:0] state;
    logic  [9:0] timer;
    logic  [1:0] learn_step;
    logic        moved_up;
    logic        refining;
    logic        trimmed;
    logic        settled_now;
    logic [11:0] integral_before;
    logic        above_centre;
    logic        outside_hysteresis;
    logic       [10:0] centre_offset;
    logic       [11:0] hysteresis;
    logic       [11:0] minuend;
    logic       [11:0] subtrahend;
    logic signed [12:0] measured_step;
    logic        word_rose;
    logic        word_fell;
    logic        give_up;
    logic        use_measured;
    logic       [12:0] word_sum;
    logic        farther;
    logic        step_in_range;
    logic        learned;
    logic        learning_move;
    logic       [12:0] above_word;
    logic        room_below;
    logic        room_above;
    logic       [11:0] move_step;
    logic signed [12:0] step_down;
    logic signed [12:0] step_up;
    logic signed [12:0] shift_value;

    // The ring step S of the pair of ring counts crossed last, with that pair and its lower ring's word.
    // On the DCO's fitted lines the step falls by about 1/32 from each pair to the next and by 1/32 of
    // the word's rise at five and seven stages, 3/32 at three, at every corner, and a move in lock
    // absorbs an error of only about 2 LSB.
    logic              step_known;
    logic        [2:0] step_pair;
    logic       [11:0] step_word;
    logic        [2:0] measured_pair;
    logic       [11:0] measured_word;
    logic              pair_here;
    logic              pair_below;
    logic              same_pair;
    logic              near_pair;
    logic       [11:0] base_step;
    logic signed [13:0] lower_word;
    logic signed [13:0] word_rise;
    logic signed [10:0] slope_term;
    logic signed [14:0] corrected_step;
    logic       [11:0] predicted_step;
    logic       [11:0] next_step;
    logic       [11:0] base_held;
    logic signed [10:0] slope_held;

    assign acquire = state != TRACK;
    assign boost = refining;
    assign settled_now = settled && !ring_up && !ring_down;
    assign lock_allowed = state == FINISH || state == ACQUIRE || state == TRACK;
    assign end_allowed = state != FAILED && !(state == SETTLE && trimmed);
    assign shift = 16'(shift_value);

    // distance of the word from the centre against the hysteresis, without a subtractor
    assign above_centre = integral_word[11] && integral_word[10:0] != '0;
    assign centre_offset = integral_word[11] ? integral_word[10:0] : ~integral_word[10:0];
    assign hysteresis = {1'b0, ring_step[11:1]} + 12'd256;
    assign outside_hysteresis = {1'b0, centre_offset, !integral_word[11]} > {hysteresis, 1'b0};

    // The word lies farther from the centre than before the move when the difference of the two words
    // and the sum of their distances from the centre have the same sign.
    assign minuend = moved_up && !learning_move ? integral_before : integral_word;
    assign subtrahend = learning_move ? ring_step : (moved_up ? integral_word : integral_before);
    assign measured_step = $signed({1'b0, minuend}) - $signed({1'b0, subtrahend});
    assign step_in_range = measured_step >= 13'sd512;
    assign word_rose = moved_up ? measured_step < 0 : measured_step > 0;
    assign word_fell = moved_up ? measured_step > 0 : measured_step < 0;
    assign word_sum = {1'b0, integral_before} + {1'b0, integral_word};
    assign farther = word_rose ? word_sum > 13'd4096 : (word_fell && !word_sum[12]);
    assign learned = ((state == SETTLE && learn_step == 2'd1) || (state == TRACK && refining)) && settled_now
                     && step_in_range;

    // Room for the learning move. The difference serves the room below before the move, and the upper
    // sum is the prediction's.
    assign learning_move = state == SETTLE && learn_step == 2'd0;
    assign above_word = {1'b0, integral_word} + {1'b0, ring_step};
    assign room_below = measured_step >= $signed({1'b0, EDGE_MARGIN});
    assign room_above = above_word <= {1'b0, 12'd4095 - EDGE_MARGIN};

    // The way back after the learning move takes the step just measured, which restores the integrator
    // settled before the move. Every other move takes the ring step, or the predicted one in tracking.
    assign give_up = trimmed && learn_step == 2'd1 && !ring_up && !ring_down
                     && (timer == 10'(LEARN_LIMIT) || end_seen);
    assign use_measured = state == SETTLE && learn_step == 2'd1 && (give_up || step_in_range);
    assign move_step = state == TRACK ? predicted_step : ring_step;
    assign step_down = use_measured ? measured_step : $signed({1'b0, move_step});
    assign step_up = -step_down;

    // the pair just crossed and its lower ring's word, and the pairs around the present ring count
    assign measured_pair = moved_up ? rings - 3'd1 : rings;
    assign measured_word = moved_up ? integral_before : integral_word;
    assign pair_here = step_known && step_pair == rings;
    assign pair_below = step_known && step_pair == rings - 3'd1;
    assign same_pair = above_centre ? pair_here : pair_below;
    assign near_pair = above_centre ? pair_below : pair_here;
    assign lower_word = above_centre ? $signed({2'b0, integral_word}) : $signed({1'b0, above_word});

    // the pair measured last gives its own step, its neighbour that step less or plus 1/32
    always_comb begin
        base_step = ring_step;
        if (near_pair) base_step = above_centre ? ring_step - (ring_step >> 5) : ring_step + (ring_step >> 5);
    end
    assign word_rise = (same_pair || near_pair) ? lower_word - $signed({2'b0, step_word})
                                                : $signed({1'b0, lower_word[12], 12'd0});
    assign slope_term = 11'(three_stages ? (word_rise + (word_rise <<< 1)) >>> 5 : word_rise >>> 5);
    assign corrected_step = $signed({3'b0, base_held}) - 15'(slope_held);
    assign next_step = corrected_step < 15'sd512 ? 12'd512
                       : (corrected_step > 15'sd4095 ? 12'd4095 : 12'(corrected_step));

    // The step for a move is formed over two done edges ahead of it, which keeps the chain from the
    // integrator through the prediction inside one interval each. The word moves by far less than an LSB
    // in that time.
    always_ff @(posedge clk_done or negedge rst_n) begin
        if (!rst_n) begin
            base_held <= RING_STEP_GUESS;
            slope_held <= '0;
            predicted_step <= RING_STEP_GUESS;
        end else begin
            base_held <= base_step;
            slope_held <= slope_term;
            predicted_step <= next_step;
        end
    end

    // step, kept through hold and forgotten by a calibrating restart
    always_ff @(posedge clk_done or negedge rst_n) begin
        if (!rst_n) begin
            ring_step <= RING_STEP_GUESS;
            step_known <= 1'b0;
            step_pair <= '0;
            step_word <= '0;
        end else if (restart) begin
            step_known <= 1'b0;
        end else if (learned) begin
            ring_step <= measured_step[11:0];
            step_known <= 1'b1;
            step_pair <= measured_pair;
            step_word <= measured_word;
        end
    end

    // settle, trim, sweep, learning and tracking in turn
    always_ff @(posedge clk_done or negedge run_n) begin
        if (!run_n) begin
            state <= WAIT;
            timer <= '0;
            learn_step <= '0;
            moved_up <= 1'b0;
            refining <= 1'b0;
            trimmed <= 1'b0;
            integral_before <= '0;
            ring_up <= 1'b0;
            ring_down <= 1'b0;
            shift_value <= '0;
            trim_start <= 1'b0;
            sweep_start <= 1'b0;
            done <= 1'b0;
            trim_fail <= 1'b0;
        end else begin
            ring_up <= 1'b0;
            ring_down <= 1'b0;
            shift_value <= '0;
            trim_start <= 1'b0;
            sweep_start <= 1'b0;
            if (state == SETTLE || refining) timer <= timer + 10'd1;

            case (state)
                WAIT: begin
                    timer <= '0;
                    if (live) state <= calibrate ? SETTLE : ACQUIRE;
                end

                // settle, learn the ring step, keep the ring count nearer the centre
                SETTLE: begin
                    if (timer == 10'(SETTLE_LIMIT)) begin
                        trim_fail <= 1'b1;
                        state <= FAILED;
                    end else if (give_up) begin
                        // the neighbour cannot reach the target, so go back and keep the guessed step
                        timer <= '0;
                        learn_step <= 2'd2;
                        shift_value <= moved_up ? step_down : step_up;
                        if (moved_up) ring_down <= 1'b1;
                        else ring_up <= 1'b1;
                    end else if (frozen_ready && !trimmed) begin
                        trim_start <= 1'b1;
                        state <= TRIM;
                    end else if (settled_now && trimmed) begin
                        timer <= '0;
                        case (learn_step)
                            2'd0: begin
                                integral_before <= integral_word;
                                learn_step <= 2'd1;
                                if (!six_rings && integral_word >= CENTRE && room_below) begin
                                    moved_up <= 1'b1;
                                    ring_up <= 1'b1;
                                    shift_value <= step_up;
                                end else if (!one_ring && room_above) begin
                                    moved_up <= 1'b0;
                                    ring_down <= 1'b1;
                                    shift_value <= step_down;
                                end else if (!six_rings && room_below) begin
                                    moved_up <= 1'b1;
                                    ring_up <= 1'b1;
                                    shift_value <= step_up;
                                end else begin
                                    learn_step <= 2'd2;
                                    state <= FINISH;
                                end
                            end
                            2'd1: begin
                                learn_step <= 2'd2;
                                if (farther) begin
                                    shift_value <= moved_up ? step_down : step_up;
                                    if (moved_up) ring_down <= 1'b1;
                                    else ring_up <= 1'b1;
                                end else begin
                                    state <= FINISH;
                                end
                            end
                            default: state <= FINISH;
                        endcase
                    end
                end

                TRIM: begin
                    timer <= '0;
                    if (trim_failed) begin
                        trim_fail <= 1'b1;
                        state <= FAILED;
                    end else if (trim_passed) begin
                        trimmed <= 1'b1;
                        sweep_start <= 1'b1;
                        state <= SWEEP;
                    end else if (trim_again) begin
                        state <= SETTLE;
                    end
                end

                SWEEP: begin
                    timer <= '0;
                    if (sweep_fail) begin
                        trim_fail <= 1'b1;
                        state <= FAILED;
                    end else if (sweep_done) begin
                        state <= CLOSE;
                    end
                end

                // loop closed in the untrimmed gear until the trimmed scale is in
                CLOSE: begin
                    timer <= '0;
                    if (scale_ready) state <= SETTLE;
                end

                // a step so coarse that no code lies inside 150 ps fails the calibration
                FINISH: begin
                    if (window_known && lock_window == 3'd0) begin
                        trim_fail <= 1'b1;
                        state <= FAILED;
                    end else if (scale_ready && lock) begin
                        done <= 1'b1;
                        state <= TRACK;
                    end
                end

                ACQUIRE: begin
                    if (lock) begin
                        done <= 1'b1;
                        state <= TRACK;
                    end
                end

                // tracking gear, ring moves towards the centre and refinement of the ring step
                TRACK: begin
                    if (!lock) begin
                        refining <= 1'b0;
                        state <= ACQUIRE;
                    end else if (refining) begin
                        if (settled_now || timer == 10'(REFINE_LIMIT)) refining <= 1'b0;
                    end else if (outside_hysteresis) begin
                        integral_before <= integral_word;
                        refining <= 1'b1;
                        timer <= '0;
                        if (above_centre && !six_rings) begin
                            moved_up <= 1'b1;
                            ring_up <= 1'b1;
                            shift_value <= step_up;
                        end else if (!integral_word[11] && !one_ring) begin
                            moved_up <= 1'b0;
                            ring_down <= 1'b1;
                            shift_value <= step_down;
                        end else begin
                            refining <= 1'b0;
                        end
                    end
                end

                FAILED: ;

                default: state <= WAIT;
            endcase
        end
    end

endmodule
