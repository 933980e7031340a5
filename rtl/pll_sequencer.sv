`timescale 1ps/1ps

module pll_sequencer #(
    parameter int VDCO_CYCLES = 25,
    parameter int HOLD_CYCLES = 3,
    parameter int RERUN_LIMIT = 8
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       standby,
    input  logic [3:0] ratio_value,
    input  logic [2:0] present_rings,
    input  logic       search_found,
    input  logic       search_failed,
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
    output logic       slowest,
    output logic       begin_search,
    output logic       step_rings,
    output logic       step_up,
    output logic       keep_present,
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

    logic [4:0] timer;
    logic [3:0] after_restart;
    logic       rerun_up;
    logic [3:0] reruns;
    logic       ratio_change;
    logic       request_end;
    logic       timing;

    assign ratio_change = ratio_value != ratio;
    assign request_end = dig_end_high || dig_end_low;
    assign timing = state == POWER || state == RESTART || state == RERUN || state == WAKE || state == RATIO;
    assign busy = !(state == OFF || state == LOCKED || state == SLEEP || state == FAIL);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            hold <= 1'b1;
            sleep <= 1'b1;
            ratio <= 4'd12;
            search <= 1'b1;
            keep <= 1'b0;
            calibrate <= 1'b1;
            cal_fail <= 1'b0;
            slowest <= 1'b0;
            begin_search <= 1'b0;
            step_rings <= 1'b0;
            step_up <= 1'b0;
            keep_present <= 1'b0;
            timer <= '0;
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
            slowest <= 1'b0;
            begin_search <= 1'b0;
            step_rings <= 1'b0;
            keep_present <= 1'b0;
        end else begin
            if (timing) timer <= timer + 5'd1;
            slowest <= 1'b0;
            begin_search <= 1'b0;
            step_rings <= 1'b0;
            keep_present <= 1'b0;

            case (state)
                // header on, slowest codes, wait for vdco
                OFF: begin
                    state <= POWER;
                    sleep <= 1'b0;
                    ratio <= ratio_value;
                    cal_fail <= 1'b0;
                    reruns <= '0;
                    slowest <= 1'b1;
                    timer <= '0;
                end

                POWER: begin
                    if (timer == 5'(VDCO_CYCLES)) begin
                        state <= SEARCH;
                        begin_search <= 1'b1;
                        calibrate <= 1'b1;
                    end
                end

                // the search runs with the loop open, and ends with a restart from its codes
                SEARCH: begin
                    hold <= 1'b0;
                    timer <= '0;
                    if (search_failed) begin
                        // no setting reaches the target, so the DCO stays held rather than slip cycles
                        cal_fail <= 1'b1;
                        hold <= 1'b1;
                        state <= FAIL;
                    end else if (search_found) begin
                        after_restart <= CALIBRATE;
                        state <= RESTART;
                    end
                end

                // hold, then release on the next reference edge from the new codes
                RESTART: begin
                    hold <= 1'b1;
                    if (timer == 5'(HOLD_CYCLES)) begin
                        search <= 1'b0;
                    end else if (timer == 5'(HOLD_CYCLES + 1)) begin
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
                    if (timer == 5'(HOLD_CYCLES)) begin
                        timer <= '0;
                        reruns <= reruns + 4'd1;
                        if (reruns == 4'(RERUN_LIMIT)) begin
                            cal_fail <= 1'b1;
                            keep_present <= 1'b1;
                            after_restart <= FAIL;
                            state <= RESTART;
                        end else if (rerun_up ? present_rings == 3'd6 : present_rings == 3'd1) begin
                            search <= 1'b1;
                            calibrate <= 1'b1;
                            begin_search <= 1'b1;
                            state <= SEARCH;
                        end else begin
                            search <= 1'b1;
                            step_rings <= 1'b1;
                            step_up <= rerun_up;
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
                    if (timer == 5'(VDCO_CYCLES)) begin
                        hold <= 1'b0;
                        state <= RESUME;
                    end
                end

                // the divider takes the new ratio while it is held
                RATIO: begin
                    hold <= 1'b1;
                    keep <= 1'b0;
                    if (timer == 5'(HOLD_CYCLES)) begin
                        ratio <= ratio_value;
                        search <= 1'b1;
                        calibrate <= 1'b1;
                        begin_search <= 1'b1;
                        reruns <= '0;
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
