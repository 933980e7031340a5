`timescale 1ps/1ps

module lock_detect (
    input  logic               clk_done,
    input  logic               rst_n,
    input  logic               run_n,
    input  logic               restart,
    input  logic               live,
    input  logic               open_loop,
    input  logic signed  [5:0] error,
    input  logic               saturated,
    input  logic               coarse_active,
    input  logic        [11:0] word,
    input  logic               moving,
    input  logic               lock_allowed,
    input  logic               end_allowed,
    input  logic         [3:0] ratio,
    input  logic        [15:0] plant_gain,
    input  logic               sweep_start,
    input  logic        [15:0] quotient,
    input  logic               divide_idle,
    output logic               window_start,
    output logic               window_owns,
    output logic        [19:0] window_constant,
    output logic         [7:0] window_factor,
    output logic         [7:0] window_divisor,
    output logic               sweep_open,
    output logic               sweep_rise,
    output logic               sweep_done,
    output logic               sweep_fail,
    output logic               settled,
    output logic               frozen_ready,
    output logic        [11:0] settled_word,
    output logic               lock,
    output logic               end_seen,
    output logic               end_high,
    output logic               end_low,
    output logic               window_known,
    output logic         [2:0] lock_window,
    output logic        [15:0] period
);

    localparam int SETTLE_CYCLES = 32;
    localparam int FREEZE_CYCLES = 64;
    localparam int LOCK_CYCLES = 32;
    localparam int LOSS_CYCLES = 4;
    localparam int RISE_LIMIT = 127;
    localparam int LINE_LIMIT = 63;
    localparam int RUN_LIMIT = 511;

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] RISE = 3'd1;
    localparam logic [2:0] LATE = 3'd2;
    localparam logic [2:0] LEAVE = 3'd3;
    localparam logic [2:0] LINE = 3'd4;
    localparam logic [2:0] RUN = 3'd5;

    logic        in_window;
    logic        in_lock_window;
    logic        at_top;
    logic        at_end;
    logic  [6:0] settled_count;
    logic [17:0] word_sum;
    logic  [5:0] lock_count;
    logic  [2:0] coarse_count;
    logic  [2:0] end_count;
    logic        late_end;

    logic  [2:0] sweep_state;
    logic  [8:0] sweep_count;
    logic  [1:0] late_count;
    logic  [5:0] line_length;
    logic  [8:0] run_length;
    logic  [2:0] window_phase;
    logic  [8:0] swing;
    logic [12:0] swing_low;
    logic [10:0] cycle_sum;
    logic signed [19:0] period_sum;

    // phase within 3 steps, error in half steps
    assign in_window = (error <= 6'sd7) && (error >= -6'sd7);

    // a count c covers phases up to c + 1 steps, so lock takes only counts below the measured window
    assign in_lock_window = (error <= $signed({2'b0, lock_window, 1'b0}) - 6'sd1)
                            && (error >= 6'sd1 - $signed({2'b0, lock_window, 1'b0}));
    assign settled = settled_count >= 7'(SETTLE_CYCLES);
    assign frozen_ready = settled_count == 7'(FREEZE_CYCLES);
    assign settled_word = word_sum[17:6];
    assign at_top = word[11:4] == 8'hff;
    assign at_end = at_top || (word[11:4] == 8'h00);
    assign late_end = saturated && error > 6'sd0;
    assign end_seen = end_count == 3'(LOSS_CYCLES);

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
        end else if (!live || open_loop) begin
            settled_count <= '0;
            word_sum <= '0;
            lock_count <= '0;
            coarse_count <= '0;
            end_count <= '0;
        end else begin
            // the word is averaged over the longer window because the trim freezes it
            settled_count <= (!in_window || moving) ? 7'd0
                             : (frozen_ready ? settled_count : settled_count + 7'd1);
            if (!in_window || moving) word_sum <= '0;
            else if (!frozen_ready) word_sum <= word_sum + {6'd0, word};
            lock_count <= !in_lock_window ? 6'd0
                          : (lock_count == 6'(LOCK_CYCLES) ? lock_count : lock_count + 6'd1);
            coarse_count <= !coarse_active ? 3'd0
                            : (coarse_count == 3'(LOSS_CYCLES) ? coarse_count : coarse_count + 3'd1);
            end_count <= !at_end ? 3'd0 : (end_count == 3'(LOSS_CYCLES) ? end_count : end_count + 3'd1);
            if (coarse_count == 3'(LOSS_CYCLES) || end_count == 3'(LOSS_CYCLES)) lock <= 1'b0;
            else if (lock_count == 6'(LOCK_CYCLES) && lock_allowed) lock <= 1'b1;
            if (end_count == 3'(LOSS_CYCLES) && end_allowed) begin
                end_high <= at_top;
                end_low <= !at_top;
            end
        end
    end

    // The sweep starts beyond the late end of the fine line on the ramp-down word. The ramp-up word then
    // carries the phase across the 16 steps of the line and on to the first coarse count on the early
    // side, which comes less than one DCO period out. The three samples up to the first comparison that
    // sees the new word must still be late and saturated, so that the line is timed on that word alone.
    // The count may be read a cycle late, so the run leaves out two cycles. One counter times the rise,
    // the line and the run in turn.
    assign sweep_open = sweep_state != IDLE;
    assign sweep_rise = sweep_state == RISE;

    always_ff @(posedge clk_done or negedge run_n) begin
        if (!run_n) begin
            sweep_state <= IDLE;
            sweep_count <= '0;
            late_count <= '0;
            line_length <= '0;
            run_length <= '0;
            sweep_done <= 1'b0;
            sweep_fail <= 1'b0;
        end else begin
            sweep_done <= 1'b0;
            sweep_fail <= 1'b0;
            if (sweep_state >= LINE || sweep_count != 9'(RISE_LIMIT)) sweep_count <= sweep_count + 9'd1;
            case (sweep_state)
                IDLE: begin
                    sweep_count <= '0;
                    late_count <= '0;
                    if (sweep_start) sweep_state <= RISE;
                end

                RISE: begin
                    late_count <= late_end ? late_count + 2'd1 : 2'd0;
                    if (late_end && late_count == 2'd1) begin
                        late_count <= '0;
                        sweep_state <= LATE;
                    end else if (sweep_count == 9'(RISE_LIMIT)) begin
                        sweep_fail <= 1'b1;
                        sweep_state <= IDLE;
                    end
                end

                LATE: begin
                    if (!late_end) begin
                        late_count <= '0;
                        sweep_state <= RISE;
                    end else begin
                        late_count <= late_count + 2'd1;
                        if (late_count == 2'd2) sweep_state <= LEAVE;
                    end
                end

                LEAVE: begin
                    if (!saturated) begin
                        sweep_count <= 9'd1;
                        sweep_state <= LINE;
                    end
                end

                LINE: begin
                    if (saturated && error < 6'sd0) begin
                        line_length <= sweep_count[5:0] + 6'd1;
                        sweep_count <= '0;
                        sweep_state <= RUN;
                        if (coarse_active) begin
                            run_length <= '0;
                            sweep_done <= 1'b1;
                            sweep_state <= IDLE;
                        end
                    end else if (sweep_count == 9'(LINE_LIMIT)) begin
                        sweep_fail <= 1'b1;
                        sweep_state <= IDLE;
                    end
                end

                default: begin
                    if (coarse_active && error < 6'sd0) begin
                        run_length <= sweep_count == 9'd0 ? 9'd0 : sweep_count - 9'd1;
                        sweep_done <= 1'b1;
                        sweep_state <= IDLE;
                    end else if (sweep_count == 9'(RUN_LIMIT)) begin
                        sweep_fail <= 1'b1;
                        sweep_state <= IDLE;
                    end
                end
            endcase
        end
    end

    // Lock window from the sweep. The DCO period in steps is at least 8 - g + (16 - g) run / line, where
    // g bounds the dither's phase swing by 1.25 times the trimmed G, all in 1/16 step. Lock may then count
    // codes below 3 N period / 400 steps, which keeps them inside 150 ps of the 20 ns reference period.
    // The three products and quotients share the trim's divider once the trim's own are done. The
    // swing, 5 G / 1024 rounded up, is summed from the gain's upper six bits and its lower ten.
    assign swing_low = {3'd0, plant_gain[9:0]} + {1'b0, plant_gain[9:0], 2'b0};
    assign swing = {3'd0, plant_gain[15:10]} + {1'b0, plant_gain[15:10], 2'b0} + {6'd0, swing_low[12:10]}
                   + {8'd0, swing_low[9:0] != '0};
    // The swing's total waits in the period register, which the period replaces once the divider has
    // taken the sum.
    assign cycle_sum = {5'd0, line_length}
                       + (window_phase == 3'd2 ? {2'd0, run_length} : {1'b0, run_length, 1'b0});
    assign period_sum = $signed({2'd0, cycle_sum, 7'd0}) - $signed({4'd0, period});
    assign window_owns = window_phase == 3'd2 || window_phase == 3'd4 || window_phase == 3'd5;

    // swing times the sweep's cycles, the period in 1/16 step, then 3 N period / 200
    always_comb begin
        window_constant = 20'(period_sum);
        window_factor = 8'd1;
        window_divisor = {2'd0, line_length};
        case (window_phase)
            3'd2: begin
                window_constant = {9'd0, cycle_sum};
                window_factor = swing[7:0];
                window_divisor = 8'd1;
            end
            3'd5: begin
                window_constant = {4'd0, period};
                window_factor = {2'd0, ratio, 1'b0} + {4'd0, ratio};
                window_divisor = 8'd200;
            end
            default: ;
        endcase
    end

    always_ff @(posedge clk_done or negedge rst_n) begin
        if (!rst_n) begin
            window_phase <= '0;
            window_known <= 1'b0;
            lock_window <= '0;
            period <= '0;
            window_start <= 1'b0;
        end else if (restart) begin
            window_phase <= '0;
            window_known <= 1'b0;
            lock_window <= '0;
            period <= '0;
            window_start <= 1'b0;
        end else begin
            window_start <= 1'b0;
            case (window_phase)
                3'd0: if (sweep_done) window_phase <= 3'd1;

                // a swing above 114 could overflow its product and means a G far above every corner
                3'd1: begin
                    if (divide_idle) begin
                        if (swing > 9'd114) begin
                            window_known <= 1'b1;
                            window_phase <= 3'd0;
                        end else begin
                            window_start <= 1'b1;
                            window_phase <= 3'd2;
                        end
                    end
                end

                3'd2: begin
                    if (divide_idle && !window_start) begin
                        period <= quotient;
                        window_phase <= 3'd3;
                    end
                end

                3'd3: begin
                    if (period_sum <= 0) begin
                        period <= '0;
                        window_known <= 1'b1;
                        window_phase <= 3'd0;
                    end else begin
                        window_start <= 1'b1;
                        window_phase <= 3'd4;
                    end
                end

                3'd4: begin
                    if (divide_idle && !window_start) begin
                        period <= quotient;
                        window_start <= 1'b1;
                        window_phase <= 3'd5;
                    end
                end

                default: begin
                    if (divide_idle && !window_start) begin
                        lock_window <= quotient[15:5] > 11'd7 ? 3'd7 : quotient[7:5];
                        window_known <= 1'b1;
                        window_phase <= 3'd0;
                    end
                end
            endcase
        end
    end

endmodule
