`timescale 1ps/1ps

module gain_trim #(
    parameter logic [7:0] FIRST_STEP = 8'd4,
    parameter logic [2:0] UNTRIMMED_MANTISSA = 3'd4,
    parameter logic [2:0] UNTRIMMED_EXPONENT = 3'd5
) (
    input  logic               clk_done,
    input  logic               rst_n,
    input  logic               run_n,
    input  logic               restart,
    input  logic               start,
    input  logic        [11:0] settled_word,
    input  logic signed  [5:0] error,
    input  logic               saturated,
    input  logic               sweep_open,
    input  logic               sweep_rise,
    input  logic               window_start,
    input  logic               window_owns,
    input  logic        [19:0] window_constant,
    input  logic         [7:0] window_factor,
    input  logic         [7:0] window_divisor,
    output logic        [15:0] quotient,
    output logic               divide_idle,
    output logic               open_loop,
    output logic        [11:0] open_word,
    output logic               again,
    output logic               passed,
    output logic               failed,
    output logic               scale_ready,
    output logic         [2:0] mantissa,
    output logic         [2:0] exponent,
    output logic        [15:0] plant_gain,
    output logic         [2:0] trim_passes
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] DRIFT = 3'd1;
    localparam logic [2:0] PARK_UP = 3'd2;
    localparam logic [2:0] RAMP_UP = 3'd3;
    localparam logic [2:0] PARK_DOWN = 3'd4;
    localparam logic [2:0] RAMP_DOWN = 3'd5;
    localparam logic [2:0] EVALUATE = 3'd6;

    localparam logic [1:0] RESCALE = 2'd0;
    localparam logic [1:0] GAIN = 2'd1;
    localparam logic [1:0] SCALE = 2'd2;

    localparam int RAMP_CYCLES = 16;
    localparam int PARK_CYCLES = 32;

    // A word commanded on one done edge is loaded on the next and reaches the DCO partway through the
    // comparison after that, which the logic reads a further edge later. Readings therefore start two
    // edges after the command, on the last comparison that ends before the whole-period run.
    localparam int LEAD = 2;
    localparam logic [5:0] FIRST_READ = 6'(LEAD);
    localparam logic [5:0] SECOND_HALF = 6'(LEAD + RAMP_CYCLES / 2);
    localparam logic [5:0] LAST_READ = 6'(LEAD + RAMP_CYCLES - 1);

    // the largest step reads a 10-step ramp down to G = 0.125, so a plant far below every corner fails
    localparam logic [7:0] STEP_LIMIT = 8'd80;

    // Readings are in quarter steps. The two ramps sum to 8 G step quarter steps, and Kp G0 = 0.159
    // gives Kp = 1.272 step / sum.
    localparam logic [19:0] SCALE_CONSTANT = 20'd5212;

    logic  [2:0] state;
    logic  [5:0] timer;
    logic  [7:0] step;
    logic  [1:0] repeats;
    logic [11:0] frozen;
    logic signed [9:0] halves;
    logic signed [9:0] halves_next;
    logic signed [8:0] rise;
    logic signed [8:0] drift;
    logic signed [8:0] ramp_up;
    logic signed [8:0] ramp_down;
    logic signed [9:0] corrected_up;
    logic signed [9:0] corrected_down;
    logic signed [10:0] ramp_sum;
    logic  [7:0] sum_clipped;
    logic  [7:0] park_step;
    logic        reached_end;
    logic        reading;
    logic        drift_large;
    logic        counted_pass;
    logic        rescaling;
    logic        pending;
    logic  [1:0] operation;
    logic        divide_start;
    logic        divide_busy;
    logic [19:0] trim_constant;
    logic  [7:0] trim_factor;
    logic  [7:0] trim_divisor;
    logic  [3:0] leading;
    logic  [3:0] fraction;
    logic  [3:0] rounded;
    logic signed [5:0] shifts;
    logic  [7:0] amount;
    logic        raise;
    logic        lower;

    serial_divide divide (
        .clk      (clk_done),
        .rst_n    (rst_n),
        .start    (divide_start || window_start),
        .constant (window_owns ? window_constant : trim_constant),
        .factor   (window_owns ? window_factor : trim_factor),
        .divisor  (window_owns ? window_divisor : trim_divisor),
        .quotient (quotient),
        .busy     (divide_busy)
    );

    assign divide_idle = !pending && !divide_busy && !divide_start;
    assign scale_ready = !pending;

    // Each window reads the rise of the phase as the second half's readings less the first half's.
    // Over a ramp of 16 readings that is four times the rise from end to end, and because the phase
    // sweeps the codes, it resolves a ramp of one or two steps far better than two single readings.
    assign halves_next = timer < SECOND_HALF ? halves - 10'(error) : halves + 10'(error);
    assign rise = 9'(halves_next >>> 1);

    // readings
    assign corrected_up = 10'(ramp_up) + 10'(drift);
    assign corrected_down = 10'(ramp_down) - 10'(drift);
    assign ramp_sum = 11'(corrected_up) + 11'(corrected_down);
    assign sum_clipped = ramp_sum <= 0 ? 8'd0 : (ramp_sum > 11'sd255 ? 8'd255 : ramp_sum[7:0]);
    assign counted_pass = !(reached_end && ramp_sum >= 11'sd48 && repeats != 2'd3);
    assign reading = timer >= FIRST_READ && timer <= LAST_READ;

    // parking outruns a frozen-integrator drift of about a third of an LSB at the first step
    assign park_step = step < 8'd6 ? 8'd6 : step;
    assign drift_large = drift > 9'sd12 || drift < -9'sd12;


    // operands of a rescaled step, of G and of the tracking Kp
    always_comb begin
        trim_constant = 20'd160;
        trim_factor = step;
        trim_divisor = sum_clipped;
        case (operation)
            GAIN: begin
                trim_constant = 20'd512;
                trim_factor = sum_clipped;
                trim_divisor = step;
            end
            SCALE: trim_constant = SCALE_CONSTANT;
            default: ;
        endcase
    end

    // Kp in 1/4096 LSB per step to (1 + mantissa / 8) 2^-exponent, to the nearest mantissa
    always_comb begin
        leading = 4'd15;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            if (quotient[bit_index]) leading = 4'(15 - bit_index);
        end
        fraction = 4'((quotient << leading) >> 11);
        rounded = {1'b0, fraction[3:1]} + {3'd0, fraction[0]};
        shifts = $signed({2'd0, leading}) - 6'sd3 - $signed({5'd0, rounded[3]});
    end

    // One adder forms every open-loop word, the frozen word plus or less the step or the park step, for
    // the trim's passes and for the lock window's sweep after them.
    always_comb begin
        amount = step;
        raise = 1'b0;
        lower = 1'b0;
        case (state)
            PARK_UP: begin
                amount = park_step;
                raise = error > 6'sd13;
                lower = error < 6'sd11;
            end
            RAMP_UP: raise = 1'b1;
            PARK_DOWN: begin
                amount = park_step;
                raise = error > -6'sd11;
                lower = error < -6'sd13;
            end
            RAMP_DOWN: lower = 1'b1;
            default: ;
        endcase
        if (sweep_open) begin
            amount = step;
            raise = !sweep_rise;
            lower = sweep_rise;
        end
    end

    assign open_loop = state != IDLE || sweep_open;
    assign open_word = frozen + (lower ? 12'(-{4'd0, amount}) : (raise ? {4'd0, amount} : 12'd0));

    // results, kept through hold and cleared by a calibrating restart
    always_ff @(posedge clk_done or negedge rst_n) begin
        if (!rst_n) begin
            mantissa <= UNTRIMMED_MANTISSA;
            exponent <= UNTRIMMED_EXPONENT;
            plant_gain <= '0;
            trim_passes <= '0;
        end else if (restart) begin
            mantissa <= UNTRIMMED_MANTISSA;
            exponent <= UNTRIMMED_EXPONENT;
            plant_gain <= '0;
            trim_passes <= '0;
        end else begin
            if (state == EVALUATE && counted_pass) trim_passes <= trim_passes + 3'd1;
            if (pending && !divide_busy && !divide_start) begin
                if (operation == GAIN) plant_gain <= quotient;
                if (operation == SCALE) begin
                    if (quotient == '0 || shifts > 6'sd7) begin
                        mantissa <= 3'd0;
                        exponent <= 3'd7;
                    end else if (shifts < 6'sd0) begin
                        mantissa <= 3'd7;
                        exponent <= 3'd0;
                    end else begin
                        mantissa <= rounded[2:0];
                        exponent <= shifts[2:0];
                    end
                end
            end
        end
    end

    // passes
    always_ff @(posedge clk_done or negedge run_n) begin
        if (!run_n) begin
            state <= IDLE;
            timer <= '0;
            step <= FIRST_STEP;
            repeats <= '0;
            frozen <= '0;
            drift <= '0;
            halves <= '0;
            ramp_up <= '0;
            ramp_down <= '0;
            reached_end <= 1'b0;
            rescaling <= 1'b0;
            pending <= 1'b0;
            operation <= RESCALE;
            divide_start <= 1'b0;
            again <= 1'b0;
            passed <= 1'b0;
            failed <= 1'b0;
        end else begin
            divide_start <= 1'b0;
            again <= 1'b0;
            passed <= 1'b0;
            failed <= 1'b0;
            timer <= timer + 6'd1;

            if (pending && !divide_busy && !divide_start) begin
                if (operation == GAIN) begin
                    operation <= SCALE;
                    divide_start <= 1'b1;
                end else begin
                    pending <= 1'b0;
                end
            end

            case (state)
                IDLE: begin
                    timer <= '0;
                    if (start) begin
                        frozen <= settled_word;
                        state <= DRIFT;
                    end
                end

                // A rescaled step can arrive during the drift window, which then waits for it.
                DRIFT: begin
                    if (reading) halves <= halves_next;
                    if (timer == FIRST_READ) begin
                        halves <= -10'(error);
                        reached_end <= 1'b0;
                    end
                    if (timer == LAST_READ) drift <= rise;
                    if (rescaling && !divide_busy && !divide_start) begin
                        step <= quotient < 16'd2 ? 8'd1
                                : (quotient >= {7'd0, STEP_LIMIT, 1'b0} ? STEP_LIMIT : 8'((quotient + 16'd1) >> 1));
                        rescaling <= 1'b0;
                    end
                    if (timer > LAST_READ) begin
                        timer <= timer;
                        if (drift_large && repeats != 2'd3) begin
                            repeats <= repeats + 2'd1;
                            again <= 1'b1;
                            state <= IDLE;
                        end else if (!rescaling) begin
                            timer <= '0;
                            state <= PARK_UP;
                        end
                    end
                end

                // each park holds the phase between 5.5 and 6.5 steps, from either side
                PARK_UP: begin
                    if ((error >= 6'sd11 && error <= 6'sd13) || timer == 6'(PARK_CYCLES)) begin
                        timer <= '0;
                        state <= RAMP_UP;
                    end
                end

                RAMP_UP: begin
                    if (reading && saturated) reached_end <= 1'b1;
                    if (reading) halves <= halves_next;
                    if (timer == FIRST_READ) halves <= -10'(error);
                    if (timer == LAST_READ) begin
                        ramp_up <= -rise;
                        timer <= '0;
                        state <= PARK_DOWN;
                    end
                end

                PARK_DOWN: begin
                    if ((error <= -6'sd11 && error >= -6'sd13) || timer == 6'(PARK_CYCLES)) begin
                        timer <= '0;
                        state <= RAMP_DOWN;
                    end
                end

                RAMP_DOWN: begin
                    if (reading && saturated) reached_end <= 1'b1;
                    if (reading) halves <= halves_next;
                    if (timer == FIRST_READ) halves <= -10'(error);
                    if (timer == LAST_READ) begin
                        ramp_down <= rise;
                        state <= EVALUATE;
                    end
                end

                // A ramp of 8 to 14 steps is 64 to 112 in the sum of two ramps in quarter steps, and a
                // rescaled pass aims at 10 steps to leave room for drift inside the 15 steps of the fine
                // line. A short ramp that met an end was carried there by drift, so it is rescaled as usual.
                default: begin
                    timer <= '0;
                    state <= IDLE;
                    if (reached_end && ramp_sum >= 11'sd48 && repeats != 2'd3) begin
                        repeats <= repeats + 2'd1;
                        step <= step > 8'd1 ? step - {2'd0, step[7:2]} : 8'd1;
                        again <= 1'b1;
                    end else if (!reached_end && ramp_sum >= 11'sd64 && ramp_sum <= 11'sd112
                                 && corrected_up >= 10'sd32 && corrected_down >= 10'sd32) begin
                        operation <= GAIN;
                        divide_start <= 1'b1;
                        pending <= 1'b1;
                        passed <= 1'b1;
                    end else if (trim_passes == 3'd3) begin
                        failed <= 1'b1;
                    end else if (ramp_sum <= 11'sd2) begin
                        step <= (12'({4'd0, step} * 12'd12) > {4'd0, STEP_LIMIT}) ? STEP_LIMIT : 8'({4'd0, step} * 12'd12);
                        again <= 1'b1;
                    end else begin
                        operation <= RESCALE;
                        divide_start <= 1'b1;
                        rescaling <= 1'b1;
                        again <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
