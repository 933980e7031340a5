`timescale 1ps/1ps

module pll_calibration #(
    parameter logic [15:0] TRACK_KP = 16'd1218,
    parameter logic [15:0] TRACK_KI = 16'd913,
    parameter logic [15:0] ACQ_KP = 16'd419,
    parameter logic [15:0] ACQ_KI = 16'd735,
    parameter logic [15:0] ACQ_KP_COARSE = 16'd1455,
    parameter logic [15:0] ACQ_KI_COARSE = 16'd2552,
    parameter logic [19:0] TRIM_TRACK_KP = 20'd3247,
    parameter logic [19:0] TRIM_TRACK_KI = 20'd2434,
    parameter logic [19:0] TRIM_ACQ_KP = 20'd4915,
    parameter logic [19:0] TRIM_ACQ_KI = 20'd29980,
    parameter logic [19:0] TRIM_ACQ_KP_COARSE = 20'd17067,
    parameter logic [19:0] TRIM_ACQ_KI_COARSE = 20'd104097,
    parameter logic  [7:0] FIRST_STEP = 8'd3,
    parameter logic [15:0] RING_STEP_GUESS = 16'd1856
) (
    input  logic               clk_done,
    input  logic               rst_n,
    input  logic               run_n,
    input  logic               preset,
    input  logic               calibrate,
    input  logic signed  [5:0] error,
    input  logic               saturated,
    input  logic               coarse_active,
    input  logic        [11:0] word,
    input  logic        [11:0] integral_word,
    input  logic               six_rings,
    input  logic               one_ring,
    input  logic         [2:0] rings,
    input  logic               three_stages,
    input  logic         [3:0] ratio,
    output logic               acquire,
    output logic               open_loop,
    output logic        [11:0] open_word,
    output logic               ring_up,
    output logic               ring_down,
    output logic signed [15:0] shift,
    output logic               load_gains,
    output logic        [15:0] gain_track_kp,
    output logic        [15:0] gain_track_ki,
    output logic        [15:0] gain_acq_kp,
    output logic        [15:0] gain_acq_ki,
    output logic        [15:0] gain_acq_kp_coarse,
    output logic        [15:0] gain_acq_ki_coarse,
    output logic        [15:0] trimmed_kp,
    output logic        [15:0] trimmed_ki,
    output logic        [15:0] ring_step,
    output logic        [15:0] plant_gain,
    output logic         [2:0] trim_passes,
    output logic         [2:0] lock_window,
    output logic        [15:0] period,
    output logic               lock,
    output logic               done,
    output logic               end_high,
    output logic               end_low,
    output logic               trim_fail
);

    localparam logic [3:0] WAIT = 4'd0;
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] DRIFT = 4'd2;
    localparam logic [3:0] PARK_UP = 4'd3;
    localparam logic [3:0] RAMP_UP = 4'd4;
    localparam logic [3:0] PARK_DOWN = 4'd5;
    localparam logic [3:0] RAMP_DOWN = 4'd6;
    localparam logic [3:0] EVALUATE = 4'd7;
    localparam logic [3:0] RISE = 4'd8;
    localparam logic [3:0] CLOSE = 4'd9;
    localparam logic [3:0] ACQUIRE = 4'd10;
    localparam logic [3:0] TRACK = 4'd11;
    localparam logic [3:0] FAILED = 4'd12;
    localparam logic [3:0] FINISH = 4'd13;
    localparam logic [3:0] SWEEP = 4'd14;

    localparam int RAMP_CYCLES = 16;
    localparam int PARK_CYCLES = 32;
    localparam int SETTLE_CYCLES = 32;
    localparam int FREEZE_CYCLES = 64;
    localparam int LOCK_CYCLES = 32;
    localparam int LOSS_CYCLES = 4;
    localparam int SETTLE_LIMIT = 1023;
    localparam logic [11:0] CENTRE = 12'd2048;
    localparam logic [11:0] EDGE_MARGIN = 12'd128;
    localparam int LEARN_LIMIT = 255;
    localparam int RISE_LIMIT = 127;
    localparam int LINE_LIMIT = 63;
    localparam int RUN_LIMIT = 511;

    // the largest step reads a 10-step ramp down to G = 0.125, so a plant far below every corner fails
    localparam logic [7:0] STEP_LIMIT = 8'd80;

    logic  [3:0] state;
    logic  [1:0] learn_step;
    logic        moved_up;
    logic        refining;
    logic [11:0] integral_before;
    logic  [9:0] timer;
    logic  [6:0] settled_count;
    logic  [5:0] lock_count;
    logic  [2:0] coarse_count;
    logic  [2:0] end_count;
    logic        settled;
    logic        settled_now;
    logic        frozen_ready;
    logic        restart_gains;
    logic [15:0] track_kp;
    logic [15:0] track_ki;
    logic [15:0] acq_kp;
    logic [15:0] acq_ki;
    logic [15:0] acq_kp_coarse;
    logic [15:0] acq_ki_coarse;
    logic        in_window;
    logic        at_end;
    logic        at_top;

    logic  [7:0] step;
    logic  [1:0] repeats;
    logic [11:0] frozen;
    logic signed [7:0] drift;
    logic signed [7:0] ramp_start;
    logic signed [7:0] ramp_up;
    logic signed [7:0] ramp_down;
    logic signed [7:0] corrected_up;
    logic signed [7:0] corrected_down;
    logic signed [8:0] ramp_sum;
    logic        reached_end;
    logic        rescaling;
    logic [17:0] word_sum;
    logic  [7:0] park_step;
    logic        drift_large;
    logic        trimmed;
    logic        acquisition_loaded;
    logic  [2:0] next_operation;
    logic  [2:0] operation;
    logic        divide_start;
    logic [19:0] divide_constant;
    logic  [7:0] divide_factor;
    logic  [7:0] divide_divisor;
    logic [15:0] quotient;
    logic        divide_busy;
    logic        divide_pending;
    logic  [7:0] sum_clipped;

    logic signed [12:0] distance;
    logic        [12:0] distance_magnitude;
    logic signed [12:0] distance_before;
    logic        [12:0] before_magnitude;
    logic               counted_pass;
    logic        [15:0] hysteresis;
    logic signed [13:0] measured_step;
    logic               step_in_range;

    // Ring step of each pair of ring counts, indexed by the lower count, with the lower ring's word
    // where it was measured. The step falls by about 1/32 from each pair to the next and by 1/32 of
    // the word's rise at five and seven stages, 3/32 at three (the DCO's fitted lines at every
    // corner), and a move in lock absorbs an error of only about 2 LSB.
    logic        [15:0] pair_step [1:5];
    logic        [11:0] pair_word [1:5];
    logic         [5:1] pair_known;
    logic         [2:0] measured_pair;
    logic        [11:0] measured_word;
    logic         [2:0] move_pair;
    logic         [2:0] near_pair;
    logic               near_ok;
    logic        [15:0] base_step;
    logic        [11:0] base_word;
    logic signed [13:0] lower_word;
    logic signed [13:0] word_rise;
    logic signed [13:0] slope_term;
    logic signed [17:0] corrected_step;
    logic        [15:0] predicted_step;
    logic               boosting;
    logic        [17:0] boosted_kp;
    logic        [19:0] boosted_ki;

    // DCO period against the TDC step, for the lock window
    logic               in_lock_window;
    logic         [1:0] rise_count;
    logic         [2:0] sweep_phase;
    logic         [5:0] line_cycles;
    logic         [8:0] run_cycles;
    logic               sweep_done;
    logic         [5:0] line_length;
    logic         [8:0] run_length;
    logic         [2:0] window_phase;
    logic               window_known;
    logic         [8:0] swing;
    logic         [7:0] swing_factor;
    logic        [15:0] swing_total;
    logic signed [19:0] period_sum;
    logic               period_start;

    // phase within 3 steps, error in half steps
    assign in_window = (error <= 6'sd7) && (error >= -6'sd7);

    // a count c covers phases up to c + 1 steps, so lock takes only counts below the measured window
    assign in_lock_window = (error <= $signed({2'b0, lock_window, 1'b0}) - 6'sd1)
                            && (error >= 6'sd1 - $signed({2'b0, lock_window, 1'b0}));
    assign settled = settled_count >= 7'(SETTLE_CYCLES);
    assign settled_now = settled && !ring_up && !ring_down;
    assign frozen_ready = settled_count == 7'(FREEZE_CYCLES);

    // a calibrating restart loads the untrimmed words, which the loop core takes on the same edge
    assign restart_gains = preset && calibrate;
    // after a ring move the tracking gains run three times faster (Kp x3, KI x9, same damping) until
    // the loop settles, which cuts the phase excursion of a step error by half
    assign boosted_kp = {2'b0, track_kp} + {1'b0, track_kp, 1'b0};
    assign boosted_ki = {4'b0, track_ki} + {1'b0, track_ki, 3'b0};
    assign gain_track_kp = restart_gains ? TRACK_KP
                           : (boosting ? (boosted_kp[17:16] != 2'b0 ? 16'hffff : boosted_kp[15:0]) : track_kp);
    assign gain_track_ki = restart_gains ? TRACK_KI
                           : (boosting ? (boosted_ki[19:16] != 4'b0 ? 16'hffff : boosted_ki[15:0]) : track_ki);
    assign gain_acq_kp = restart_gains ? ACQ_KP : acq_kp;
    assign gain_acq_ki = restart_gains ? ACQ_KI : acq_ki;
    assign gain_acq_kp_coarse = restart_gains ? ACQ_KP_COARSE : acq_kp_coarse;
    assign gain_acq_ki_coarse = restart_gains ? ACQ_KI_COARSE : acq_ki_coarse;
    assign trimmed_kp = track_kp;
    assign trimmed_ki = track_ki;
    assign at_top = word[11:4] == 8'hff;
    assign at_end = at_top || (word[11:4] == 8'h00);

    // ring moves in lock
    assign distance = $signed({1'b0, integral_word}) - $signed({1'b0, CENTRE});
    assign distance_magnitude = distance < 0 ? 13'(-distance) : 13'(distance);
    assign distance_before = $signed({1'b0, integral_before}) - $signed({1'b0, CENTRE});
    assign before_magnitude = distance_before < 0 ? 13'(-distance_before) : 13'(distance_before);
    assign hysteresis = {1'b0, ring_step[15:1]} + 16'd256;
    assign measured_step = moved_up ? $signed({2'b0, integral_before}) - $signed({2'b0, integral_word})
                                    : $signed({2'b0, integral_word}) - $signed({2'b0, integral_before});
    assign step_in_range = measured_step >= 14'sd512 && measured_step <= 14'sd4095;

    // the pair just crossed and its lower ring's word, and the pair a move from here would cross
    assign measured_pair = moved_up ? rings - 3'd1 : rings;
    assign measured_word = moved_up ? integral_before : integral_word;
    assign move_pair = distance > 0 ? rings : rings - 3'd1;
    assign near_pair = distance > 0 ? move_pair - 3'd1 : move_pair + 3'd1;
    assign near_ok = near_pair >= 3'd1 && near_pair <= 3'd5 && pair_known[near_pair];
    assign lower_word = distance > 0 ? $signed({2'b0, integral_word})
                                     : $signed({2'b0, integral_word}) + $signed({1'b0, ring_step[12:0]});

    // a known pair gives its own step, an unknown one its neighbour's less or plus 1/32
    always_comb begin
        if (move_pair >= 3'd1 && move_pair <= 3'd5 && pair_known[move_pair]) begin
            base_step = pair_step[move_pair];
            base_word = pair_word[move_pair];
        end else if (near_ok) begin
            base_step = distance > 0 ? pair_step[near_pair] - (pair_step[near_pair] >> 5)
                                     : pair_step[near_pair] + (pair_step[near_pair] >> 5);
            base_word = pair_word[near_pair];
        end else begin
            base_step = ring_step;
            base_word = 12'(lower_word);
        end
    end
    assign word_rise = lower_word - $signed({2'b0, base_word});
    assign slope_term = three_stages ? (word_rise + (word_rise <<< 1)) >>> 5 : word_rise >>> 5;
    assign corrected_step = $signed({2'b0, base_step}) - 18'(slope_term);
    assign predicted_step = corrected_step < 18'sd512 ? 16'd512
                            : (corrected_step > 18'sd4095 ? 16'd4095 : 16'(corrected_step));

    // trim readings
    assign corrected_up = ramp_up + drift;
    assign corrected_down = ramp_down - drift;
    assign ramp_sum = 9'(corrected_up) + 9'(corrected_down);
    assign sum_clipped = ramp_sum <= 0 ? 8'd0 : (ramp_sum > 9'sd255 ? 8'd255 : ramp_sum[7:0]);
    assign counted_pass = !(reached_end && ramp_sum >= 9'sd24 && repeats != 2'd3);

    // parking outruns a frozen-integrator drift of about a third of an LSB at the first step
    assign park_step = step < 8'd6 ? 8'd6 : step;
    assign drift_large = drift > 8'sd6 || drift < -8'sd6;

    // gear and open-loop word
    always_comb begin
        acquire = !(state == TRACK);
        open_loop = 1'b0;
        open_word = frozen;
        case (state)
            DRIFT: open_loop = 1'b1;
            PARK_UP: begin
                open_loop = 1'b1;
                open_word = error > 6'sd13 ? frozen + {4'd0, park_step}
                            : (error < 6'sd11 ? frozen - {4'd0, park_step} : frozen);
            end
            RAMP_UP: begin
                open_loop = 1'b1;
                open_word = frozen + {4'd0, step};
            end
            PARK_DOWN: begin
                open_loop = 1'b1;
                open_word = error < -6'sd13 ? frozen - {4'd0, park_step}
                            : (error > -6'sd11 ? frozen + {4'd0, park_step} : frozen);
            end
            RAMP_DOWN: begin
                open_loop = 1'b1;
                open_word = frozen - {4'd0, step};
            end
            EVALUATE: open_loop = 1'b1;
            RISE: begin
                open_loop = 1'b1;
                open_word = frozen - {4'd0, step};
            end
            SWEEP: begin
                open_loop = 1'b1;
                open_word = frozen + {4'd0, step};
            end
            default: ;
        endcase
    end

    serial_divide divide (
        .clk      (clk_done),
        .rst_n    (rst_n),
        .start    (divide_start || period_start),
        .constant (divide_constant),
        .factor   (divide_factor),
        .divisor  (divide_divisor),
        .quotient (quotient),
        .busy     (divide_busy)
    );

    // operands of each division: rescaled step, gain, then the six trimmed words, and the lock window's
    always_comb begin
        case (operation)
            3'd1: next_operation = 3'd4;
            3'd5: next_operation = 3'd6;
            3'd7: next_operation = 3'd2;
            default: next_operation = operation + 3'd1;
        endcase
    end

    always_comb begin
        divide_constant = 20'd80;
        divide_factor = step;
        divide_divisor = sum_clipped;
        case (operation)
            3'd1: begin
                divide_constant = 20'd1024;
                divide_factor = sum_clipped;
                divide_divisor = step;
            end
            3'd2: divide_constant = TRIM_TRACK_KP;
            3'd3: divide_constant = TRIM_TRACK_KI;
            3'd4: divide_constant = TRIM_ACQ_KP;
            3'd5: divide_constant = TRIM_ACQ_KI;
            3'd6: divide_constant = TRIM_ACQ_KP_COARSE;
            3'd7: divide_constant = TRIM_ACQ_KI_COARSE;
            default: ;
        endcase

        // swing times the sweep's cycles, the period in 1/16 step, then 3 N period / 200
        case (window_phase)
            3'd2: begin
                divide_constant = {10'd0, {4'd0, line_length} + {1'b0, run_length}};
                divide_factor = swing_factor;
                divide_divisor = 8'd1;
            end
            3'd4: begin
                divide_constant = 20'(period_sum);
                divide_factor = 8'd1;
                divide_divisor = {2'd0, line_length};
            end
            3'd5: begin
                divide_constant = {4'd0, period};
                divide_factor = {2'd0, ratio, 1'b0} + {4'd0, ratio};
                divide_divisor = 8'd200;
            end
            default: ;
        endcase
    end

    // results, kept through hold
    always_ff @(posedge clk_done or negedge rst_n) begin
        if (!rst_n) begin
            track_kp <= TRACK_KP;
            track_ki <= TRACK_KI;
            acq_kp <= ACQ_KP;
            acq_ki <= ACQ_KI;
            acq_kp_coarse <= ACQ_KP_COARSE;
            acq_ki_coarse <= ACQ_KI_COARSE;
            ring_step <= RING_STEP_GUESS;
            pair_known <= '0;
            for (int pair = 1; pair <= 5; pair++) begin
                pair_step[pair] <= '0;
                pair_word[pair] <= '0;
            end
            plant_gain <= '0;
            trim_passes <= '0;
        end else if (restart_gains) begin
            pair_known <= '0;
            track_kp <= TRACK_KP;
            track_ki <= TRACK_KI;
            acq_kp <= ACQ_KP;
            acq_ki <= ACQ_KI;
            acq_kp_coarse <= ACQ_KP_COARSE;
            acq_ki_coarse <= ACQ_KI_COARSE;
            plant_gain <= '0;
            trim_passes <= '0;
        end else begin
            // every settled move measures the step of the pair it crossed
            if (((state == SETTLE && learn_step == 2'd1) || (state == TRACK && refining)) && settled_now
                && step_in_range) begin
                ring_step <= 16'(measured_step);
                if (measured_pair >= 3'd1 && measured_pair <= 3'd5) begin
                    pair_step[measured_pair] <= 16'(measured_step);
                    pair_word[measured_pair] <= measured_word;
                    pair_known[measured_pair] <= 1'b1;
                end
            end
            if (state == EVALUATE && counted_pass) trim_passes <= trim_passes + 3'd1;
            if (divide_pending && !divide_busy && !divide_start) begin
                case (operation)
                    3'd1: plant_gain <= quotient;
                    3'd2: track_kp <= quotient;
                    3'd3: track_ki <= quotient;
                    3'd4: acq_kp <= quotient;
                    3'd5: acq_ki <= quotient;
                    3'd6: acq_kp_coarse <= quotient;
                    3'd7: acq_ki_coarse <= quotient;
                    default: ;
                endcase
            end
        end
    end

    // Lock window from the sweep. The DCO period in steps is at least 8 - g + (16 - g) run / line, where
    // g bounds the dither's phase swing by 1.25 times the trimmed G, all in 1/16 step. Lock may then count
    // codes below 3 N period / 400 steps, which keeps them inside 150 ps of the 20 ns reference period.
    // The three products and quotients share the trim's divider once its words are done.
    assign swing = 9'((({3'd0, plant_gain} * 19'd5) + 19'd1023) >> 10);
    assign swing_factor = swing[7:0];
    assign period_sum = $signed({7'd0, line_length, 7'd0}) + $signed({3'd0, run_length, 8'd0})
                        - $signed({4'd0, swing_total});

    always_ff @(posedge clk_done or negedge rst_n) begin
        if (!rst_n) begin
            window_phase <= '0;
            window_known <= 1'b0;
            lock_window <= '0;
            period <= '0;
            swing_total <= '0;
            period_start <= 1'b0;
        end else if (restart_gains) begin
            window_phase <= '0;
            window_known <= 1'b0;
            lock_window <= '0;
            period <= '0;
            swing_total <= '0;
            period_start <= 1'b0;
        end else begin
            period_start <= 1'b0;
            case (window_phase)
                3'd0: if (sweep_done) window_phase <= 3'd1;

                // a swing above 114 could overflow its product and means a G far above every corner
                3'd1: begin
                    if (!divide_pending && !divide_busy && !divide_start) begin
                        if (swing > 9'd114) begin
                            window_known <= 1'b1;
                            window_phase <= 3'd0;
                        end else begin
                            period_start <= 1'b1;
                            window_phase <= 3'd2;
                        end
                    end
                end

                3'd2: begin
                    if (!divide_busy && !period_start) begin
                        swing_total <= quotient;
                        window_phase <= 3'd3;
                    end
                end

                3'd3: begin
                    if (period_sum <= 0) begin
                        window_known <= 1'b1;
                        window_phase <= 3'd0;
                    end else begin
                        period_start <= 1'b1;
                        window_phase <= 3'd4;
                    end
                end

                3'd4: begin
                    if (!divide_busy && !period_start) begin
                        period <= quotient;
                        period_start <= 1'b1;
                        window_phase <= 3'd5;
                    end
                end

                default: begin
                    if (!divide_busy && !period_start) begin
                        lock_window <= quotient[15:5] > 11'd7 ? 3'd7 : quotient[7:5];
                        window_known <= 1'b1;
                        window_phase <= 3'd0;
                    end
                end
            endcase
        end
    end

    // lock and loss-of-lock counters
    always_ff @(posedge clk_done or negedge run_n) begin
        if (!run_n) begin
            settled_count <= '0;
            word_sum <= '0;
            lock_count <= '0;
            coarse_count <= '0;
            end_count <= '0;
            lock <= 1'b0;
            end_high <= 1'b0;
            end_low <= 1'b0;
        end else if (preset || open_loop) begin
            settled_count <= '0;
            word_sum <= '0;
            lock_count <= '0;
            coarse_count <= '0;
            end_count <= '0;
        end else begin
            // the word is averaged over the longer window because the trim freezes it
            settled_count <= (!in_window || ring_up || ring_down) ? 7'd0
                             : (frozen_ready ? settled_count : settled_count + 7'd1);
            if (!in_window || ring_up || ring_down) word_sum <= '0;
            else if (!frozen_ready) word_sum <= word_sum + {6'd0, word};
            lock_count <= !in_lock_window ? 6'd0
                          : (lock_count == 6'(LOCK_CYCLES) ? lock_count : lock_count + 6'd1);
            coarse_count <= !coarse_active ? 3'd0 : (coarse_count == 3'(LOSS_CYCLES) ? coarse_count : coarse_count + 3'd1);
            end_count <= !at_end ? 3'd0 : (end_count == 3'(LOSS_CYCLES) ? end_count : end_count + 3'd1);
            if (coarse_count == 3'(LOSS_CYCLES) || end_count == 3'(LOSS_CYCLES)) lock <= 1'b0;
            else if (lock_count == 6'(LOCK_CYCLES) && (state == FINISH || state == ACQUIRE || state == TRACK))
                lock <= 1'b1;
            if (end_count == 3'(LOSS_CYCLES) && state != FAILED && !(state == SETTLE && trimmed)) begin
                end_high <= at_top;
                end_low <= !at_top;
            end
        end
    end

    // sequence
    always_ff @(posedge clk_done or negedge run_n) begin
        if (!run_n) begin
            state <= WAIT;
            learn_step <= '0;
            moved_up <= 1'b0;
            refining <= 1'b0;
            boosting <= 1'b0;
            integral_before <= '0;
            timer <= '0;
            ring_up <= 1'b0;
            ring_down <= 1'b0;
            shift <= '0;
            load_gains <= 1'b0;
            step <= FIRST_STEP;
            repeats <= '0;
            frozen <= '0;
            drift <= '0;
            ramp_start <= '0;
            ramp_up <= '0;
            ramp_down <= '0;
            reached_end <= 1'b0;
            rescaling <= 1'b0;
            trimmed <= 1'b0;
            acquisition_loaded <= 1'b0;
            operation <= '0;
            divide_start <= 1'b0;
            divide_pending <= 1'b0;
            done <= 1'b0;
            trim_fail <= 1'b0;
            rise_count <= '0;
            sweep_phase <= '0;
            line_cycles <= '0;
            run_cycles <= '0;
            line_length <= '0;
            run_length <= '0;
            sweep_done <= 1'b0;
        end else begin
            ring_up <= 1'b0;
            ring_down <= 1'b0;
            shift <= '0;
            load_gains <= 1'b0;
            divide_start <= 1'b0;
            sweep_done <= 1'b0;
            timer <= timer + 10'd1;

            // trimmed words in the background, acquisition words first so that learning can use them
            if (divide_pending && !divide_busy && !divide_start && operation != 3'd0) begin
                if (operation == 3'd5) acquisition_loaded <= 1'b1;
                if (operation == 3'd5 || operation == 3'd3) load_gains <= 1'b1;
                if (operation == 3'd3) begin
                    divide_pending <= 1'b0;
                end else begin
                    operation <= next_operation;
                    divide_start <= 1'b1;
                end
            end

            case (state)
                WAIT: begin
                    timer <= '0;
                    if (!preset) state <= calibrate ? SETTLE : ACQUIRE;
                end

                // settle, learn the ring step, keep the ring count nearer the centre
                SETTLE: begin
                    if (timer == 10'(SETTLE_LIMIT)) begin
                        trim_fail <= 1'b1;
                        state <= FAILED;
                    end else if (trimmed && learn_step == 2'd1 && !ring_up && !ring_down
                                 && (timer == 10'(LEARN_LIMIT) || end_count == 3'(LOSS_CYCLES))) begin
                        // the neighbour cannot reach the target, so go back and keep the guessed step
                        timer <= '0;
                        learn_step <= 2'd2;
                        if (moved_up) begin
                            ring_down <= 1'b1;
                            shift <= $signed(ring_step);
                        end else begin
                            ring_up <= 1'b1;
                            shift <= -$signed(ring_step);
                        end
                    end else if (frozen_ready && !trimmed) begin
                        timer <= '0;
                        frozen <= word_sum[17:6];
                        state <= DRIFT;
                    end else if (settled_now && trimmed) begin
                        timer <= '0;
                        case (learn_step)
                            2'd0: begin
                                integral_before <= integral_word;
                                learn_step <= 2'd1;
                                if (!six_rings && integral_word >= CENTRE
                                    && {4'd0, integral_word} >= ring_step + {4'd0, EDGE_MARGIN}) begin
                                    moved_up <= 1'b1;
                                    ring_up <= 1'b1;
                                    shift <= -$signed(ring_step);
                                end else if (!one_ring && {4'd0, integral_word} + ring_step <= {4'd0, 12'd4095 - EDGE_MARGIN}) begin
                                    moved_up <= 1'b0;
                                    ring_down <= 1'b1;
                                    shift <= $signed(ring_step);
                                end else if (!six_rings && {4'd0, integral_word} >= ring_step + {4'd0, EDGE_MARGIN}) begin
                                    moved_up <= 1'b1;
                                    ring_up <= 1'b1;
                                    shift <= -$signed(ring_step);
                                end else begin
                                    learn_step <= 2'd2;
                                    state <= FINISH;
                                end
                            end
                            2'd1: begin
                                learn_step <= 2'd2;
                                // the way back uses the step just measured, which ring_step takes on this edge
                                if (distance_magnitude > before_magnitude) begin
                                    if (moved_up) begin
                                        ring_down <= 1'b1;
                                        shift <= step_in_range ? 16'(measured_step) : $signed(ring_step);
                                    end else begin
                                        ring_up <= 1'b1;
                                        shift <= step_in_range ? -16'(measured_step) : -$signed(ring_step);
                                    end
                                end else begin
                                    state <= FINISH;
                                end
                            end
                            default: state <= FINISH;
                        endcase
                    end
                end

                // gain trim: drift, park high, ramp the code down, park low, ramp it up
                // Readings start on the first edge that carries the new word. A rescaled step can arrive
                // during the drift window, which then waits for it.
                DRIFT: begin
                    if (timer == 10'd0) begin
                        ramp_start <= 8'(error);
                        reached_end <= 1'b0;
                    end
                    if (timer == 10'(RAMP_CYCLES)) drift <= 8'(error) - ramp_start;
                    if (rescaling && !divide_busy && !divide_start) begin
                        step <= quotient < 16'd2 ? 8'd1
                                : (quotient >= {7'd0, STEP_LIMIT, 1'b0} ? STEP_LIMIT : 8'((quotient + 16'd1) >> 1));
                        rescaling <= 1'b0;
                    end
                    if (timer >= 10'(RAMP_CYCLES) + 10'd1) begin
                        timer <= timer;
                        if (drift_large && repeats != 2'd3) begin
                            repeats <= repeats + 2'd1;
                            timer <= '0;
                            state <= SETTLE;
                        end else if (!rescaling) begin
                            timer <= '0;
                            state <= PARK_UP;
                        end
                    end
                end

                // each park holds the phase between 5.5 and 6.5 steps, from either side
                PARK_UP: begin
                    if ((error >= 6'sd11 && error <= 6'sd13) || timer == 10'(PARK_CYCLES)) begin
                        timer <= '0;
                        state <= RAMP_UP;
                    end
                end

                RAMP_UP: begin
                    if (saturated) reached_end <= 1'b1;
                    if (timer == 10'd0) ramp_start <= 8'(error);
                    if (timer == 10'(RAMP_CYCLES)) begin
                        ramp_up <= ramp_start - 8'(error);
                        timer <= '0;
                        state <= PARK_DOWN;
                    end
                end

                PARK_DOWN: begin
                    if ((error <= -6'sd11 && error >= -6'sd13) || timer == 10'(PARK_CYCLES)) begin
                        timer <= '0;
                        state <= RAMP_DOWN;
                    end
                end

                RAMP_DOWN: begin
                    if (saturated) reached_end <= 1'b1;
                    if (timer == 10'd0) ramp_start <= 8'(error);
                    if (timer == 10'(RAMP_CYCLES)) begin
                        ramp_down <= 8'(error) - ramp_start;
                        state <= EVALUATE;
                    end
                end

                // a ramp of 8 to 14 steps is 32 to 56 in the sum of two ramps in half steps, and a rescaled
                // pass aims at 10 steps to leave room for drift inside the 15 steps of the fine line
                EVALUATE: begin
                    timer <= '0;
                    // a short ramp that met an end was carried there by drift, so it is rescaled as usual
                    if (reached_end && ramp_sum >= 9'sd24 && repeats != 2'd3) begin
                        repeats <= repeats + 2'd1;
                        step <= step > 8'd1 ? step - {2'd0, step[7:2]} : 8'd1;
                        state <= SETTLE;
                    end else if (!reached_end && ramp_sum >= 9'sd32 && ramp_sum <= 9'sd56
                                 && corrected_up >= 8'sd16 && corrected_down >= 8'sd16) begin
                        operation <= 3'd1;
                        divide_start <= 1'b1;
                        divide_pending <= 1'b1;
                        trimmed <= 1'b1;
                        rise_count <= '0;
                        state <= RISE;
                    end else if (trim_passes == 3'd3) begin
                        trim_fail <= 1'b1;
                        state <= FAILED;
                    end else if (ramp_sum <= 9'sd4) begin
                        step <= (12'({4'd0, step} * 12'd12) > {4'd0, STEP_LIMIT}) ? STEP_LIMIT : 8'({4'd0, step} * 12'd12);
                        state <= SETTLE;
                    end else begin
                        operation <= 3'd0;
                        divide_start <= 1'b1;
                        rescaling <= 1'b1;
                        state <= SETTLE;
                    end
                end

                // The sweep starts beyond the late end of the fine line, on the ramp-down word. Its timer runs
                // on from the trim, so that a rise that keeps failing ends in a calibration failure.
                RISE: begin
                    rise_count <= (saturated && error > 6'sd0) ? rise_count + 2'd1 : 2'd0;
                    if (saturated && error > 6'sd0 && rise_count == 2'd1) begin
                        sweep_phase <= '0;
                        state <= SWEEP;
                    end else if (timer >= 10'(RISE_LIMIT)) begin
                        trim_fail <= 1'b1;
                        state <= FAILED;
                    end
                end

                // The ramp-up word carries the phase across the 16 steps of the fine line and on to the
                // first coarse count on the early side, which comes less than one DCO period out. The
                // first two samples must still be late and saturated, so that the line is timed on the
                // new word alone. The count may be read a cycle late, so the run leaves out two cycles.
                SWEEP: begin
                    case (sweep_phase)
                        3'd0, 3'd1: begin
                            if (!(saturated && error > 6'sd0)) begin
                                rise_count <= '0;
                                state <= RISE;
                            end else begin
                                sweep_phase <= sweep_phase + 3'd1;
                            end
                        end

                        3'd2: begin
                            if (!saturated) begin
                                line_cycles <= 6'd1;
                                sweep_phase <= 3'd3;
                            end
                        end

                        3'd3: begin
                            line_cycles <= line_cycles + 6'd1;
                            if (saturated && error < 6'sd0) begin
                                line_length <= line_cycles + 6'd1;
                                run_cycles <= '0;
                                sweep_phase <= 3'd4;
                                if (coarse_active) begin
                                    run_length <= '0;
                                    sweep_done <= 1'b1;
                                    timer <= '0;
                                    state <= CLOSE;
                                end
                            end else if (line_cycles == 6'(LINE_LIMIT)) begin
                                trim_fail <= 1'b1;
                                state <= FAILED;
                            end
                        end

                        default: begin
                            run_cycles <= run_cycles + 9'd1;
                            if (coarse_active && error < 6'sd0) begin
                                run_length <= run_cycles == 9'd0 ? 9'd0 : run_cycles - 9'd1;
                                sweep_done <= 1'b1;
                                timer <= '0;
                                state <= CLOSE;
                            end else if (run_cycles == 9'(RUN_LIMIT)) begin
                                trim_fail <= 1'b1;
                                state <= FAILED;
                            end
                        end
                    endcase
                end

                // loop closed in the untrimmed gear until the trimmed acquisition words are in
                CLOSE: begin
                    timer <= '0;
                    if (acquisition_loaded && !load_gains) state <= SETTLE;
                end

                FINISH: begin
                    // a step so coarse that no code lies inside 150 ps fails the calibration
                    if (window_known && lock_window == 3'd0) begin
                        trim_fail <= 1'b1;
                        state <= FAILED;
                    end else if (!divide_pending && !load_gains && lock) begin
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
                        if (boosting) load_gains <= 1'b1;
                        boosting <= 1'b0;
                        refining <= 1'b0;
                        state <= ACQUIRE;
                    end else if (refining) begin
                        if (settled_now || timer == 10'd255) begin
                            refining <= 1'b0;
                            boosting <= 1'b0;
                            load_gains <= 1'b1;
                        end
                    end else if ({3'd0, distance_magnitude} > hysteresis) begin
                        integral_before <= integral_word;
                        refining <= 1'b1;
                        boosting <= 1'b1;
                        load_gains <= 1'b1;
                        timer <= '0;
                        if (distance > 0 && !six_rings) begin
                            moved_up <= 1'b1;
                            ring_up <= 1'b1;
                            shift <= -$signed(predicted_step);
                        end else if (distance < 0 && !one_ring) begin
                            moved_up <= 1'b0;
                            ring_down <= 1'b1;
                            shift <= $signed(predicted_step);
                        end else begin
                            refining <= 1'b0;
                            boosting <= 1'b0;
                            load_gains <= 1'b0;
                        end
                    end
                end

                FAILED: ;

                default: state <= WAIT;
            endcase
        end
    end

endmodule
