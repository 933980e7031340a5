`timescale 1ps/1ps

module pll_logic #(
    parameter logic  [7:0] FIRST_STEP = 8'd4,
    parameter logic [11:0] RING_STEP_GUESS = 12'd1856
) (
    input  logic        clk_ref,
    input  logic        clk_dig,
    input  logic        clk_done,
    input  logic        rst_n,
    input  logic  [7:0] therm,
    input  logic        tlead,
    input  logic  [4:0] coarse,
    input  logic        reg_write,
    input  logic  [3:0] reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic  [7:0] fine,
    output logic  [5:0] ring_en,
    output logic  [2:0] stage_sel,
    output logic  [3:0] ratio,
    output logic        hold,
    output logic        sleep,
    output logic        lock,
    output logic        cal_fail
);

    logic        rst_ref_n;
    logic        rst_dig_n;
    logic        rst_done_n;
    logic        run_n;

    logic        enable;
    logic        standby;
    logic  [3:0] ratio_value;
    logic        search;
    logic        keep;
    logic        calibrate;
    logic        slowest;
    logic        begin_search;
    logic        step_rings;
    logic        step_up;
    logic        keep_present;
    logic        search_found;
    logic        search_failed;
    logic  [2:0] code_rings;
    logic  [2:0] code_stage;
    logic [11:0] code_fine;
    logic        busy;
    logic  [3:0] state;
    logic  [2:0] present_rings;

    logic        preset;
    logic        live;
    logic        restart;
    logic [11:0] fine_word;
    logic signed [5:0] error;
    logic        saturated;
    logic        coarse_active;
    logic [11:0] integral_word;
    logic        acquire;
    logic        boost;
    logic        open_loop;
    logic [11:0] open_word;
    logic        ring_up;
    logic        ring_down;
    logic signed [15:0] shift;
    logic  [2:0] mantissa;
    logic  [2:0] exponent;

    logic        trim_start;
    logic        trim_again;
    logic        trim_passed;
    logic        trim_failed;
    logic        scale_ready;
    logic [15:0] plant_gain;
    logic  [2:0] trim_passes;
    logic [15:0] quotient;
    logic        divide_idle;
    logic        window_start;
    logic        window_owns;
    logic [19:0] window_constant;
    logic  [7:0] window_factor;
    logic  [7:0] window_divisor;

    logic        sweep_start;
    logic        sweep_open;
    logic        sweep_rise;
    logic        sweep_done;
    logic        sweep_fail;
    logic        settled;
    logic        frozen_ready;
    logic [11:0] settled_word;
    logic        lock_allowed;
    logic        end_allowed;
    logic        end_seen;
    logic        window_known;
    logic  [2:0] lock_window;
    logic [15:0] period;
    logic [11:0] ring_step;

    logic        dig_lock;
    logic        done;
    logic        end_high;
    logic        end_low;
    logic        trim_fail;
    logic        ref_lock;
    logic        ref_done;
    logic        ref_end_high;
    logic        ref_end_low;
    logic        ref_trim_fail;

    logic  [3:0] snapshot_timer;
    logic [13:0] codes;

    // reset released synchronously in each domain
    sync_bit ref_reset (.clk(clk_ref), .rst_n(rst_n), .in(1'b1), .out(rst_ref_n));
    sync_bit dig_reset (.clk(clk_dig), .rst_n(rst_n), .in(1'b1), .out(rst_dig_n));
    sync_bit done_reset (.clk(clk_done), .rst_n(rst_n), .in(1'b1), .out(rst_done_n));

    // hold clears the done domain's sequence at once, because no comparison ends while it is high
    assign run_n = rst_done_n && !hold;

    pll_registers registers (
        .clk_ref     (clk_ref),
        .rst_n       (rst_ref_n),
        .reg_write   (reg_write),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .lock        (ref_lock),
        .cal_fail    (cal_fail),
        .busy        (busy),
        .state       (state),
        .passes      (trim_passes),
        .codes       (codes),
        .ring_step   (ring_step),
        .mantissa    (mantissa),
        .exponent    (exponent),
        .gain        (plant_gain),
        .lock_window (lock_window),
        .period      (period),
        .enable      (enable),
        .standby     (standby),
        .ratio_value (ratio_value),
        .reg_rdata   (reg_rdata)
    );

    pll_sequencer sequencer (
        .clk_ref       (clk_ref),
        .rst_n         (rst_ref_n),
        .enable        (enable),
        .standby       (standby),
        .ratio_value   (ratio_value),
        .present_rings (present_rings),
        .search_found  (search_found),
        .search_failed (search_failed),
        .dig_lock      (ref_lock),
        .dig_done      (ref_done),
        .dig_end_high  (ref_end_high),
        .dig_end_low   (ref_end_low),
        .dig_trim_fail (ref_trim_fail),
        .hold          (hold),
        .sleep         (sleep),
        .ratio         (ratio),
        .search        (search),
        .keep          (keep),
        .calibrate     (calibrate),
        .slowest       (slowest),
        .begin_search  (begin_search),
        .step_rings    (step_rings),
        .step_up       (step_up),
        .keep_present  (keep_present),
        .cal_fail      (cal_fail),
        .busy          (busy),
        .state         (state)
    );

    band_search #(
        .RING_STEP_GUESS (RING_STEP_GUESS[11:4])
    ) band (
        .clk_ref       (clk_ref),
        .clk_dig       (clk_dig),
        .rst_n         (rst_ref_n),
        .rst_dig_n     (rst_dig_n),
        .search        (search),
        .slowest       (slowest),
        .begin_search  (begin_search),
        .step_rings    (step_rings),
        .step_up       (step_up),
        .keep_present  (keep_present),
        .present_rings (present_rings),
        .present_stage (stage_sel),
        .code_rings    (code_rings),
        .code_stage    (code_stage),
        .code_fine     (code_fine),
        .found         (search_found),
        .failed        (search_failed)
    );

    // no lock is reported once calibration has failed
    assign lock = dig_lock && !cal_fail;

    // loop events into the clk_ref domain
    sync_bit lock_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(lock), .out(ref_lock));
    sync_bit done_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(done), .out(ref_done));
    sync_bit end_high_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(end_high), .out(ref_end_high));
    sync_bit end_low_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(end_low), .out(ref_end_low));
    sync_bit fail_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(trim_fail), .out(ref_trim_fail));

    // ring count of the running codes, steady while hold is high
    always_comb begin
        present_rings = 3'd0;
        for (int ring = 0; ring < 6; ring++) begin
            present_rings = present_rings + {2'd0, ring_en[ring]};
        end
    end

    // codes for the register block, steady for 16 comparisons at a time
    always_ff @(posedge clk_done or negedge rst_done_n) begin
        if (!rst_done_n) begin
            snapshot_timer <= '0;
            codes <= '0;
        end else begin
            snapshot_timer <= snapshot_timer + 4'd1;
            if (snapshot_timer == 4'd0)
                codes <= {stage_sel[2] ? 2'd3 : (stage_sel[1] ? 2'd2 : 2'd1), 1'b0, present_rings, fine_word[11:4]};
        end
    end

    // The sequencer's codes and controls are set while hold is high and stay steady across the
    // release, so the done domain reads them directly, since done has no edge while hold is high.
    assign restart = preset && calibrate;

    loop_core core (
        .clk_done        (clk_done),
        .rst_n           (rst_done_n),
        .hold            (hold),
        .therm           (therm),
        .tlead           (tlead),
        .coarse          (coarse),
        .search          (search),
        .keep            (keep && !search),
        .preset_fine     (code_fine),
        .preset_ring     (6'((7'd1 << code_rings) - 7'd1)),
        .preset_stage    (code_stage),
        .acquire         (acquire),
        .boost           (boost),
        .mantissa        (mantissa),
        .exponent        (exponent),
        .open_loop       (open_loop),
        .open_word       (open_word),
        .ring_up         (ring_up),
        .ring_down       (ring_down),
        .shift           (shift),
        .fine            (fine),
        .fine_word       (fine_word),
        .ring_en         (ring_en),
        .stage_sel       (stage_sel),
        .error           (error),
        .error_saturated (saturated),
        .coarse_active   (coarse_active),
        .preset          (preset),
        .live            (live),
        .integral_word   (integral_word)
    );

    ring_learning #(
        .RING_STEP_GUESS (RING_STEP_GUESS)
    ) learning (
        .clk_done      (clk_done),
        .rst_n         (rst_done_n),
        .run_n         (run_n),
        .restart       (restart),
        .live          (live),
        .calibrate     (calibrate),
        .integral_word (integral_word),
        .six_rings     (ring_en[5]),
        .one_ring      (!ring_en[1]),
        .rings         (present_rings),
        .three_stages  (!stage_sel[1] && !stage_sel[2]),
        .settled       (settled),
        .frozen_ready  (frozen_ready),
        .lock          (dig_lock),
        .end_seen      (end_seen),
        .trim_again    (trim_again),
        .trim_passed   (trim_passed),
        .trim_failed   (trim_failed),
        .scale_ready   (scale_ready),
        .sweep_done    (sweep_done),
        .sweep_fail    (sweep_fail),
        .window_known  (window_known),
        .lock_window   (lock_window),
        .trim_start    (trim_start),
        .sweep_start   (sweep_start),
        .acquire       (acquire),
        .boost         (boost),
        .ring_up       (ring_up),
        .ring_down     (ring_down),
        .shift         (shift),
        .ring_step     (ring_step),
        .lock_allowed  (lock_allowed),
        .end_allowed   (end_allowed),
        .done          (done),
        .trim_fail     (trim_fail)
    );

    gain_trim #(
        .FIRST_STEP (FIRST_STEP)
    ) trim (
        .clk_done        (clk_done),
        .rst_n           (rst_done_n),
        .run_n           (run_n),
        .restart         (restart),
        .start           (trim_start),
        .settled_word    (settled_word),
        .error           (error),
        .saturated       (saturated),
        .sweep_open      (sweep_open),
        .sweep_rise      (sweep_rise),
        .window_start    (window_start),
        .window_owns     (window_owns),
        .window_constant (window_constant),
        .window_factor   (window_factor),
        .window_divisor  (window_divisor),
        .quotient        (quotient),
        .divide_idle     (divide_idle),
        .open_loop       (open_loop),
        .open_word       (open_word),
        .again           (trim_again),
        .passed          (trim_passed),
        .failed          (trim_failed),
        .scale_ready     (scale_ready),
        .mantissa        (mantissa),
        .exponent        (exponent),
        .plant_gain      (plant_gain),
        .trim_passes     (trim_passes)
    );

    lock_detect lock_check (
        .clk_done        (clk_done),
        .rst_n           (rst_done_n),
        .run_n           (run_n),
        .restart         (restart),
        .live            (live),
        .open_loop       (open_loop),
        .error           (error),
        .saturated       (saturated),
        .coarse_active   (coarse_active),
        .word            (fine_word),
        .moving          (ring_up || ring_down),
        .lock_allowed    (lock_allowed),
        .end_allowed     (end_allowed),
        .ratio           (ratio),
        .plant_gain      (plant_gain),
        .sweep_start     (sweep_start),
        .quotient        (quotient),
        .divide_idle     (divide_idle),
        .window_start    (window_start),
        .window_owns     (window_owns),
        .window_constant (window_constant),
        .window_factor   (window_factor),
        .window_divisor  (window_divisor),
        .sweep_open      (sweep_open),
        .sweep_rise      (sweep_rise),
        .sweep_done      (sweep_done),
        .sweep_fail      (sweep_fail),
        .settled         (settled),
        .frozen_ready    (frozen_ready),
        .settled_word    (settled_word),
        .lock            (dig_lock),
        .end_seen        (end_seen),
        .end_high        (end_high),
        .end_low         (end_low),
        .window_known    (window_known),
        .lock_window     (lock_window),
        .period          (period)
    );

endmodule
