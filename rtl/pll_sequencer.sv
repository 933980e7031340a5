`timescale 1ps/1ps

module pll_sequencer #(
    parameter int VDCO_CYCLES = 25,
    parameter int WINDOW_CYCLES = 64,
    parameter int WINDOW_SETTLE = 3,
    parameter int HOLD_CYCLES = 3,
    parameter int RERUN_LIMIT = 8,
    parameter logic [7:0] RING_STEP_GUESS = 8'd116
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       standby,
    input  logic [3:0] ratio_value,
    input  logic [9:0] edge_count,
    input  logic [2:0] present_rings,
    input  logic [2:0] present_stage,
    input  logic       dig_lock,
    input  logic       dig_done,
    input  logic       dig_end_high,
    input  logic       dig_end_low,
    input  logic       dig_trim_fail,
    output logic       hold,
    output logic       sleep,
    output logic [3:0] ratio,
    output logic       search,
    output logic       keep,
    output logic       calibrate,
    output logic [2:0] code_rings,
    output logic [2:0] code_stage,
    output logic [11:0] code_fine,
    output logic       cal_fail,
    output logic       busy,
    output logic [3:0] state
);

    localparam logic [3:0] OFF = 4'd0;
    localparam logic [3:0] POWER = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] RESTART = 4'd3;
    localparam logic [3:0] CALIBRATE = 4'd4;
    localparam logic [3:0] LOCKED = 4'd5;
    localparam logic [3:0] RERUN = 4'd6;
    localparam logic [3:0] STANDBY = 4'd7;
    localparam logic [3:0] SLEEP = 4'd8;
    localparam logic [3:0] WAKE = 4'd9;
    localparam logic [3:0] RESUME = 4'd10;
    localparam logic [3:0] RATIO = 4'd11;
    localparam logic [3:0] FAIL = 4'd12;
    localparam logic [3:0] INTERPOLATE = 4'd13;

    localparam logic [9:0] TARGET = 10'(WINDOW_CYCLES);
    localparam logic [6:0] WINDOW_END = 7'(WINDOW_SETTLE + WINDOW_CYCLES);

    logic [6:0] timer;
    logic [9:0] window_start;
    logic [9:0] count;
    logic       stage_search;
    logic [2:0] low;
    logic [2:0] high;
    logic [9:0] count_low;
    logic [9:0] count_high;
    logic [3:0] after_restart;
    logic       rerun_up;
    logic [3:0] reruns;
    logic       ratio_change;
    logic       request_end;
    logic       divide_start;
    logic [7:0] divide_factor;
    logic [7:0] divide_divisor;
    logic [15:0] quotient;
    logic       divide_busy;
    logic       fine_down;
    logic [11:0] offset;

    assign count = edge_count - window_start;
    assign ratio_change = ratio_value != ratio;
    assign request_end = dig_end_high || dig_end_low;
    assign busy = !(state == OFF || state == LOCKED || state == SLEEP || state == FAIL);
    assign offset = quotient > 16'd95 ? 12'd1520 : {quotient[7:0], 4'd0};

    // fine word between the two ring counts around the target, from their counts and a guessed ring step
    serial_divide #(.CONSTANT_BITS(8)) interpolation (
        .clk      (clk_ref),
        .rst_n    (rst_n),
        .start    (divide_start),
        .constant (RING_STEP_GUESS),
        .factor   (divide_factor),
        .divisor  (divide_divisor),
        .quotient (quotient),
        .busy     (divide_busy)
    );

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            hold <= 1'b1;
            sleep <= 1'b1;
            ratio <= 4'd12;
            search <= 1'b1;
            keep <= 1'b0;
            calibrate <= 1'b1;
            code_rings <= 3'd1;
            code_stage <= 3'b100;
            cal_fail <= 1'b0;
            code_fine <= 12'd2048;
            divide_start <= 1'b0;
            divide_factor <= '0;
            divide_divisor <= '0;
            fine_down <= 1'b0;
            timer <= '0;
            window_start <= '0;
            stage_search <= 1'b1;
            low <= '0;
            high <= '0;
            count_low <= '0;
            count_high <= '0;
            after_restart <= CALIBRATE;
            rerun_up <= 1'b0;
            reruns <= '0;
        end else if (!enable) begin
            state <= OFF;
            hold <= 1'b1;
            sleep <= 1'b1;
            search <= 1'b1;
            keep <= 1'b0;
            calibrate <= 1'b1;
        end else begin
            timer <= timer + 7'd1;
            divide_start <= 1'b0;

            case (state)
                // header on, slowest codes, wait for vdco
                OFF: begin
                    state <= POWER;
                    sleep <= 1'b0;
                    ratio <= ratio_value;
                    cal_fail <= 1'b0;
                    reruns <= '0;
                    code_rings <= 3'd1;
                    code_stage <= 3'b100;
                    timer <= '0;
                end

                POWER: begin
                    if (timer == 7'(VDCO_CYCLES)) begin
                        state <= SEARCH;
                        code_rings <= 3'd6;
                        stage_search <= 1'b1;
                        code_fine <= 12'd2048;
                        calibrate <= 1'b1;
                        timer <= '0;
                    end
                end

                // counts of clk_dig edges: stage count at six rings, then a binary search of the rings
                SEARCH: begin
                    hold <= 1'b0;
                    if (timer == 7'(WINDOW_SETTLE)) window_start <= edge_count;
                    if (timer == WINDOW_END) begin
                        timer <= '0;
                        if (stage_search) begin
                            if (count >= TARGET) begin
                                stage_search <= 1'b0;
                                low <= 3'd0;
                                high <= 3'd6;
                                count_high <= count;
                                code_rings <= 3'd3;
                            end else if (code_stage != 3'b001) begin
                                code_stage <= {1'b0, code_stage[2:1]};
                            end else begin
                                // no setting reaches the target, so the DCO stays held rather than slip cycles
                                cal_fail <= 1'b1;
                                hold <= 1'b1;
                                state <= FAIL;
                            end
                        end else begin
                            if (count >= TARGET) begin
                                high <= code_rings;
                                count_high <= count;
                            end else begin
                                low <= code_rings;
                                count_low <= count;
                            end
                            if (count >= TARGET ? (code_rings - low > 3'd1) : (high - code_rings > 3'd1)) begin
                                code_rings <= count >= TARGET ? 3'(({1'b0, low} + {1'b0, code_rings}) >> 1)
                                                              : 3'(({1'b0, code_rings} + {1'b0, high}) >> 1);
                            end else begin
                                if (count >= TARGET) begin
                                    fine_down <= low == 3'd0 || count - TARGET <= TARGET - count_low;
                                    code_rings <= (low == 3'd0 || count - TARGET <= TARGET - count_low) ? code_rings : low;
                                    divide_factor <= low == 3'd0 ? 8'd0
                                                     : (count - TARGET <= TARGET - count_low ? 8'(count - TARGET) : 8'(TARGET - count_low));
                                    divide_divisor <= low == 3'd0 ? 8'd1 : 8'(count - count_low);
                                end else begin
                                    fine_down <= count_high - TARGET <= TARGET - count;
                                    code_rings <= (count_high - TARGET <= TARGET - count) ? high : code_rings;
                                    divide_factor <= (count_high - TARGET <= TARGET - count)
                                                     ? 8'(count_high - TARGET) : 8'(TARGET - count);
                                    divide_divisor <= 8'(count_high - count);
                                end
                                divide_start <= 1'b1;
                                after_restart <= CALIBRATE;
                                state <= INTERPOLATE;
                            end
                        end
                    end
                end

                INTERPOLATE: begin
                    timer <= '0;
                    if (!divide_busy && !divide_start) begin
                        code_fine <= fine_down ? 12'd2048 - offset : 12'd2048 + offset;
                        state <= RESTART;
                    end
                end

                // hold, then release on the next reference edge from the new codes
                RESTART: begin
                    hold <= 1'b1;
                    if (timer == 7'(HOLD_CYCLES)) begin
                        search <= 1'b0;
                    end else if (timer == 7'(HOLD_CYCLES + 1)) begin
                        hold <= 1'b0;
                        state <= after_restart;
                    end
                end

                CALIBRATE: begin
                    if (ratio_change) begin
                        state <= RATIO;
                        hold <= 1'b1;
                        timer <= '0;
                    end else if (dig_trim_fail) begin
                        cal_fail <= 1'b1;
                        state <= FAIL;
                    end else if (request_end) begin
                        rerun_up <= dig_end_high;
                        hold <= 1'b1;
                        timer <= '0;
                        state <= RERUN;
                    end else if (dig_done) begin
                        reruns <= '0;
                        state <= LOCKED;
                    end
                end

                LOCKED, RESUME: begin
                    if (ratio_change) begin
                        state <= RATIO;
                        hold <= 1'b1;
                        timer <= '0;
                    end else if (request_end) begin
                        rerun_up <= dig_end_high;
                        hold <= 1'b1;
                        keep <= 1'b0;
                        calibrate <= 1'b0;
                        timer <= '0;
                        state <= RERUN;
                    end else if (standby) begin
                        hold <= 1'b1;
                        keep <= 1'b1;
                        calibrate <= 1'b0;
                        state <= STANDBY;
                    end else if (state == RESUME && dig_lock) begin
                        reruns <= '0;
                        state <= LOCKED;
                    end
                end

                // one ring towards the end that was reached, or the whole search past six or one ring
                RERUN: begin
                    keep <= 1'b0;
                    if (timer == 7'(HOLD_CYCLES)) begin
                        timer <= '0;
                        reruns <= reruns + 4'd1;
                        code_stage <= present_stage;
                        if (reruns == 4'(RERUN_LIMIT)) begin
                            cal_fail <= 1'b1;
                            code_rings <= present_rings;
                            after_restart <= FAIL;
                            state <= RESTART;
                        end else if (rerun_up ? present_rings == 3'd6 : present_rings == 3'd1) begin
                            search <= 1'b1;
                            calibrate <= 1'b1;
                            stage_search <= 1'b1;
                            code_fine <= 12'd2048;
                        code_fine <= 12'd2048;
                            code_rings <= 3'd6;
                            code_stage <= 3'b100;
                            state <= SEARCH;
                        end else begin
                            search <= 1'b1;
                            code_fine <= 12'd2048;
                            code_rings <= rerun_up ? present_rings + 3'd1 : present_rings - 3'd1;
                            after_restart <= calibrate ? CALIBRATE : RESUME;
                            state <= RESTART;
                        end
                    end
                end

                // codes and loop state are frozen by hold, then the header is opened
                STANDBY: begin
                    sleep <= 1'b1;
                    state <= SLEEP;
                end

                SLEEP: begin
                    timer <= '0;
                    if (!standby) begin
                        sleep <= 1'b0;
                        state <= WAKE;
                    end
                end

                WAKE: begin
                    if (timer == 7'(VDCO_CYCLES)) begin
                        hold <= 1'b0;
                        state <= RESUME;
                    end
                end

                // the divider takes the new ratio while it is held
                RATIO: begin
                    hold <= 1'b1;
                    keep <= 1'b0;
                    if (timer == 7'(HOLD_CYCLES)) begin
                        ratio <= ratio_value;
                        search <= 1'b1;
                        calibrate <= 1'b1;
                        stage_search <= 1'b1;
                        code_fine <= 12'd2048;
                        code_rings <= 3'd6;
                        code_stage <= 3'b100;
                        reruns <= '0;
                        timer <= '0;
                        state <= SEARCH;
                    end
                end

                FAIL: begin
                    if (ratio_change) begin
                        state <= RATIO;
                        hold <= 1'b1;
                        timer <= '0;
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

endmodule
