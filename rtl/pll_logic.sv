`timescale 1ps/1ps

module pll_logic #(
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
    logic        released;
    logic        preset;

    logic        enable;
    logic        standby;
    logic  [3:0] ratio_value;
    logic        search;
    logic        keep;
    logic        calibrate;
    logic  [2:0] code_rings;
    logic  [2:0] code_stage;
    logic [11:0] code_fine;
    logic        busy;
    logic  [3:0] state;
    logic  [2:0] present_rings;

    logic [11:0] fine_word;
    logic signed [5:0] error;
    logic        saturated;
    logic        coarse_active;
    logic [11:0] integral_word;
    logic        acquire;
    logic        open_loop;
    logic [11:0] open_word;
    logic        ring_up;
    logic        ring_down;
    logic signed [15:0] shift;
    logic        load_gains;
    logic [15:0] gain_track_kp;
    logic [15:0] gain_track_ki;
    logic [15:0] gain_acq_kp;
    logic [15:0] gain_acq_ki;
    logic [15:0] gain_acq_kp_coarse;
    logic [15:0] gain_acq_ki_coarse;
    logic [15:0] trimmed_kp;
    logic [15:0] trimmed_ki;
    logic [15:0] ring_step;
    logic [15:0] plant_gain;
    logic  [2:0] trim_passes;
    logic  [2:0] lock_window;
    logic [15:0] period;
    logic        done;
    logic        dig_lock;
    logic        end_high;
    logic        end_low;
    logic        trim_fail;

    logic        ref_lock;
    logic        ref_done;
    logic        ref_end_high;
    logic        ref_end_low;
    logic        ref_trim_fail;

    logic  [9:0] edge_binary;
    logic  [9:0] edge_gray;
    logic  [9:0] gray_first;
    logic  [9:0] gray_second;
    logic  [9:0] edge_count;

    logic  [3:0] snapshot_timer;
    logic        snapshot_flag;
    logic        ref_flag;
    logic        ref_flag_last;
    logic [13:0] snapshot_codes;
    logic [15:0] snapshot_ring_step;
    logic [15:0] snapshot_track_kp;
    logic [15:0] snapshot_track_ki;
    logic [15:0] snapshot_gain;
    logic  [2:0] snapshot_passes;
    logic [14:0] snapshot_window;

    // reset released synchronously in each domain
    sync_bit ref_reset (.clk(clk_ref), .rst_n(rst_n), .in(1'b1), .out(rst_ref_n));
    sync_bit dig_reset (.clk(clk_dig), .rst_n(rst_n), .in(1'b1), .out(rst_dig_n));
    sync_bit done_reset (.clk(clk_done), .rst_n(rst_n), .in(1'b1), .out(rst_done_n));

    // hold clears the loop's control state at once, because no comparison ends while it is high
    assign run_n = rst_done_n && !hold;

    // the first comparison after a release loads the preset, and its TDC sample is dropped
    always_ff @(posedge clk_done or negedge run_n) begin
        if (!run_n) released <= 1'b0;
        else released <= 1'b1;
    end

    assign preset = !released || search;

    pll_registers registers (
        .clk_ref       (clk_ref),
        .rst_n         (rst_ref_n),
        .reg_write     (reg_write),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .lock          (ref_lock),
        .cal_fail      (cal_fail),
        .busy          (busy),
        .state         (state),
        .update        (ref_flag != ref_flag_last),
        .dig_codes     (snapshot_codes),
        .dig_ring_step (snapshot_ring_step),
        .dig_track_kp  (snapshot_track_kp),
        .dig_track_ki  (snapshot_track_ki),
        .dig_gain      (snapshot_gain),
        .dig_passes    (snapshot_passes),
        .dig_window    (snapshot_window),
        .enable        (enable),
        .standby       (standby),
        .ratio_value   (ratio_value),
        .reg_rdata     (reg_rdata)
    );

    pll_sequencer #(
        .RING_STEP_GUESS (RING_STEP_GUESS[11:4])
    ) sequencer (
        .clk_ref       (clk_ref),
        .rst_n         (rst_ref_n),
        .enable        (enable),
        .standby       (standby),
        .ratio_value   (ratio_value),
        .edge_count    (edge_count),
        .present_rings (present_rings),
        .present_stage (stage_sel),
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
        .code_rings    (code_rings),
        .code_stage    (code_stage),
        .code_fine     (code_fine),
        .cal_fail      (cal_fail),
        .busy          (busy),
        .state         (state)
    );

    // no lock is reported once calibration has failed
    assign lock = dig_lock && !cal_fail;

    // loop events into the clk_ref domain
    sync_bit lock_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(lock), .out(ref_lock));
    sync_bit done_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(done), .out(ref_done));
    sync_bit end_high_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(end_high), .out(ref_end_high));
    sync_bit end_low_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(end_low), .out(ref_end_low));
    sync_bit fail_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(trim_fail), .out(ref_trim_fail));
    sync_bit flag_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(snapshot_flag), .out(ref_flag));

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) ref_flag_last <= 1'b0;
        else ref_flag_last <= ref_flag;
    end

    // edge counter of the band search, crossing in Gray code
    always_ff @(posedge clk_dig or negedge rst_dig_n) begin
        if (!rst_dig_n) begin
            edge_binary <= '0;
            edge_gray <= '0;
        end else begin
            edge_binary <= edge_binary + 10'd1;
            edge_gray <= (edge_binary + 10'd1) ^ ((edge_binary + 10'd1) >> 1);
        end
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_first <= '0;
            gray_second <= '0;
        end else begin
            gray_first <= edge_gray;
            gray_second <= gray_first;
        end
    end

    always_comb begin
        logic parity;
        parity = 1'b0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            parity = parity ^ gray_second[bit_index];
            edge_count[bit_index] = parity;
        end
    end

    // ring count of the running codes, steady while hold is high
    always_comb begin
        present_rings = 3'd0;
        for (int ring = 0; ring < 6; ring++) begin
            present_rings = present_rings + {2'd0, ring_en[ring]};
        end
    end

    // results for the register block, copied every 16 comparisons
    always_ff @(posedge clk_done or negedge rst_done_n) begin
        if (!rst_done_n) begin
            snapshot_timer <= '0;
            snapshot_flag <= 1'b0;
            snapshot_codes <= '0;
            snapshot_ring_step <= '0;
            snapshot_track_kp <= '0;
            snapshot_track_ki <= '0;
            snapshot_gain <= '0;
            snapshot_passes <= '0;
            snapshot_window <= '0;
        end else begin
            snapshot_timer <= snapshot_timer + 4'd1;
            if (snapshot_timer == 4'd0) begin
                snapshot_flag <= !snapshot_flag;
                snapshot_codes <= {stage_sel[2] ? 2'd3 : (stage_sel[1] ? 2'd2 : 2'd1), 1'b0, present_rings,
                                   fine_word[11:4]};
                snapshot_ring_step <= ring_step;
                snapshot_track_kp <= trimmed_kp;
                snapshot_track_ki <= trimmed_ki;
                snapshot_gain <= plant_gain;
                snapshot_passes <= trim_passes;
                snapshot_window <= {lock_window, period[15:12] != 4'd0 ? 12'hfff : period[11:0]};
            end
        end
    end

    loop_core #(
        .TRACK_KP      (TRACK_KP),
        .TRACK_KI      (TRACK_KI),
        .ACQ_KP        (ACQ_KP),
        .ACQ_KI        (ACQ_KI),
        .ACQ_KP_COARSE (ACQ_KP_COARSE),
        .ACQ_KI_COARSE (ACQ_KI_COARSE)
    ) core (
        .clk_done             (clk_done),
        .rst_n                (rst_done_n),
        .therm                (therm),
        .tlead                (tlead),
        .coarse               (coarse),
        .acquire              (acquire),
        .preset               (preset),
        .keep                 (keep && !search),
        .preset_fine          (code_fine),
        .preset_ring          (6'((7'd1 << code_rings) - 7'd1)),
        .preset_stage         (code_stage),
        .preset_track_kp      (gain_track_kp),
        .preset_track_ki      (gain_track_ki),
        .preset_acq_kp        (gain_acq_kp),
        .preset_acq_ki        (gain_acq_ki),
        .preset_acq_kp_coarse (gain_acq_kp_coarse),
        .preset_acq_ki_coarse (gain_acq_ki_coarse),
        .load_gains           (load_gains),
        .open_loop            (open_loop),
        .open_word            (open_word),
        .ring_up              (ring_up),
        .ring_down            (ring_down),
        .shift                (shift),
        .fine                 (fine),
        .fine_word            (fine_word),
        .ring_en              (ring_en),
        .stage_sel            (stage_sel),
        .error                (error),
        .error_saturated      (saturated),
        .coarse_active        (coarse_active),
        .integral_word        (integral_word)
    );

    pll_calibration #(
        .TRACK_KP           (TRACK_KP),
        .TRACK_KI           (TRACK_KI),
        .ACQ_KP             (ACQ_KP),
        .ACQ_KI             (ACQ_KI),
        .ACQ_KP_COARSE      (ACQ_KP_COARSE),
        .ACQ_KI_COARSE      (ACQ_KI_COARSE),
        .TRIM_TRACK_KP      (TRIM_TRACK_KP),
        .TRIM_TRACK_KI      (TRIM_TRACK_KI),
        .TRIM_ACQ_KP        (TRIM_ACQ_KP),
        .TRIM_ACQ_KI        (TRIM_ACQ_KI),
        .TRIM_ACQ_KP_COARSE (TRIM_ACQ_KP_COARSE),
        .TRIM_ACQ_KI_COARSE (TRIM_ACQ_KI_COARSE),
        .FIRST_STEP         (FIRST_STEP),
        .RING_STEP_GUESS    (RING_STEP_GUESS)
    ) calibration (
        .clk_done           (clk_done),
        .rst_n              (rst_done_n),
        .run_n              (run_n),
        .preset             (preset),
        .calibrate          (calibrate),
        .error              (error),
        .saturated          (saturated),
        .coarse_active      (coarse_active),
        .word               (fine_word),
        .integral_word      (integral_word),
        .six_rings          (ring_en[5]),
        .one_ring           (!ring_en[1]),
        .rings              (present_rings),
        .three_stages       (!stage_sel[1] && !stage_sel[2]),
        // the ratio moves only under hold, while no comparison ends
        .ratio              (ratio),
        .acquire            (acquire),
        .open_loop          (open_loop),
        .open_word          (open_word),
        .ring_up            (ring_up),
        .ring_down          (ring_down),
        .shift              (shift),
        .load_gains         (load_gains),
        .gain_track_kp      (gain_track_kp),
        .gain_track_ki      (gain_track_ki),
        .gain_acq_kp        (gain_acq_kp),
        .gain_acq_ki        (gain_acq_ki),
        .gain_acq_kp_coarse (gain_acq_kp_coarse),
        .gain_acq_ki_coarse (gain_acq_ki_coarse),
        .trimmed_kp         (trimmed_kp),
        .trimmed_ki         (trimmed_ki),
        .ring_step          (ring_step),
        .plant_gain         (plant_gain),
        .trim_passes        (trim_passes),
        .lock_window        (lock_window),
        .period             (period),
        .lock               (dig_lock),
        .done               (done),
        .end_high           (end_high),
        .end_low            (end_low),
        .trim_fail          (trim_fail)
    );

endmodule
