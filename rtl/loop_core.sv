`timescale 1ps/1ps

module loop_core #(
    parameter logic [15:0] TRACK_KP = 16'd1230,
    parameter logic [15:0] TRACK_KI = 16'd936,
    parameter logic [15:0] ACQ_KP = 16'd768,
    parameter logic [15:0] ACQ_KI = 16'd716,
    parameter logic [15:0] ACQ_KP_COARSE = 16'd2667,
    parameter logic [15:0] ACQ_KI_COARSE = 16'd2487
) (
    input  logic        clk_done,
    input  logic        rst_n,
    input  logic  [7:0] therm,
    input  logic        tlead,
    input  logic  [4:0] coarse,
    input  logic        acquire,
    input  logic        preset,
    input  logic        keep,
    input  logic [11:0] preset_fine,
    input  logic  [5:0] preset_ring,
    input  logic  [2:0] preset_stage,
    input  logic [15:0] preset_track_kp,
    input  logic [15:0] preset_track_ki,
    input  logic [15:0] preset_acq_kp,
    input  logic [15:0] preset_acq_ki,
    input  logic [15:0] preset_acq_kp_coarse,
    input  logic [15:0] preset_acq_ki_coarse,
    input  logic        load_gains,
    input  logic        open_loop,
    input  logic [11:0] open_word,
    input  logic        ring_up,
    input  logic        ring_down,
    input  logic signed [15:0] shift,
    output logic  [7:0] fine,
    output logic [11:0] fine_word,
    output logic  [5:0] ring_en,
    output logic  [2:0] stage_sel,
    output logic signed [5:0] error,
    output logic        error_saturated,
    output logic        coarse_active,
    output logic [11:0] integral_word
);

    logic signed [5:0] error_half;
    logic signed [5:0] error_coarse;
    logic              coarse_valid;
    logic       [11:0] word_next;
    logic       [11:0] word;
    logic        [7:0] fine_dithered;
    logic        [5:0] ring;
    logic        [2:0] stage;
    logic       [15:0] track_kp;
    logic       [15:0] track_ki;
    logic       [15:0] acq_kp;
    logic       [15:0] acq_ki;
    logic       [15:0] acq_kp_coarse;
    logic       [15:0] acq_ki_coarse;
    logic              load;
    logic              freeze;

    // a preset with keep set holds every state instead of loading, so a wake resumes where standby left off
    assign load = preset && !keep;
    assign freeze = preset && keep;

    // codes and gains
    always_ff @(posedge clk_done or negedge rst_n) begin
        if (!rst_n) begin
            ring <= 6'b000001;
            stage <= 3'b100;
            track_kp <= TRACK_KP;
            track_ki <= TRACK_KI;
            acq_kp <= ACQ_KP;
            acq_ki <= ACQ_KI;
            acq_kp_coarse <= ACQ_KP_COARSE;
            acq_ki_coarse <= ACQ_KI_COARSE;
        end else if (load) begin
            ring <= preset_ring;
            stage <= preset_stage;
            track_kp <= preset_track_kp;
            track_ki <= preset_track_ki;
            acq_kp <= preset_acq_kp;
            acq_ki <= preset_acq_ki;
            acq_kp_coarse <= preset_acq_kp_coarse;
            acq_ki_coarse <= preset_acq_ki_coarse;
        end else if (!freeze) begin
            if (ring_up) ring <= {ring[4:0], 1'b1};
            else if (ring_down) ring <= {1'b0, ring[5:1]};
            if (load_gains) begin
                track_kp <= preset_track_kp;
                track_ki <= preset_track_ki;
                acq_kp <= preset_acq_kp;
                acq_ki <= preset_acq_ki;
                acq_kp_coarse <= preset_acq_kp_coarse;
                acq_ki_coarse <= preset_acq_ki_coarse;
            end
        end
    end

    tdc_decode decode (
        .therm        (therm),
        .tlead        (tlead),
        .coarse       (coarse),
        .error_half   (error_half),
        .error_coarse (error_coarse),
        .coarse_valid (coarse_valid)
    );

    loop_filter filter (
        .clk           (clk_done),
        .rst_n         (rst_n),
        .preset        (load),
        .preset_word   (preset_fine),
        .freeze        (freeze),
        .open_loop     (open_loop && !preset),
        .open_word     (open_word),
        .shift         (preset ? 16'sd0 : shift),
        .acquire       (acquire),
        .error_half    (error_half),
        .error_coarse  (error_coarse),
        .coarse_valid  (coarse_valid),
        .track_kp      (track_kp),
        .track_ki      (track_ki),
        .acq_kp        (acq_kp),
        .acq_ki        (acq_ki),
        .acq_kp_coarse (acq_kp_coarse),
        .acq_ki_coarse (acq_ki_coarse),
        .word_next     (word_next),
        .word          (word),
        .integral_word (integral_word)
    );

    fine_dither dither (
        .clk       (clk_done),
        .rst_n     (rst_n),
        .preset    (load),
        .freeze    (freeze),
        .word_next (word_next),
        .fine      (fine_dithered)
    );

    // there is no comparison while the DCO is held, so the preset reaches the outputs directly
    assign fine = load ? preset_fine[11:4] : fine_dithered;
    assign fine_word = load ? preset_fine : word;
    assign ring_en = load ? preset_ring : ring;
    assign stage_sel = load ? preset_stage : stage;
    assign error = error_half;
    assign error_saturated = (error_half > 6'sd15) || (error_half < -6'sd15);
    assign coarse_active = coarse_valid;

endmodule
