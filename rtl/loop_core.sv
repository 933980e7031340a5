`timescale 1ps/1ps

module loop_core #(
    parameter int TRACK_KI_SHIFT = 6,
    parameter int FAST_KI_SHIFT = 5
) (
    input  logic               clk_done,
    input  logic               rst_n,
    input  logic               hold,
    input  logic         [7:0] therm,
    input  logic               tlead,
    input  logic         [4:0] coarse,
    input  logic               search,
    input  logic               keep,
    input  logic        [11:0] preset_fine,
    input  logic         [5:0] preset_ring,
    input  logic         [2:0] preset_stage,
    input  logic               acquire,
    input  logic               boost,
    input  logic         [2:0] mantissa,
    input  logic         [2:0] exponent,
    input  logic               open_loop,
    input  logic        [11:0] open_word,
    input  logic               ring_up,
    input  logic               ring_down,
    input  logic signed [15:0] shift,
    output logic         [7:0] fine,
    output logic        [11:0] fine_word,
    output logic         [5:0] ring_en,
    output logic         [2:0] stage_sel,
    output logic signed  [5:0] error,
    output logic               error_saturated,
    output logic               coarse_active,
    output logic               preset,
    output logic               live,
    output logic        [11:0] integral_word
);

    logic              clear_n;
    logic        [1:0] released;
    logic signed [5:0] error_half;
    logic              coarse_valid;
    logic       [11:0] word;
    logic       [23:0] integral;
    logic signed [31:0] addend;
    logic signed [31:0] proportional;
    logic signed [5:0] error_coarse;
    logic        [7:0] fine_dithered;
    logic        [5:0] ring;
    logic        [2:0] stage;
    logic              load;
    logic              update;

    // Hold clears the capture register and the count of done edges since the release at once,
    // because no comparison ends while it is high. Its release is a reference edge and a whole
    // comparison ahead of the next done edge.
    assign clear_n = rst_n && !hold;

    always_ff @(posedge clk_done or negedge clear_n) begin
        if (!clear_n) released <= '0;
        else if (released != 2'd2) released <= released + 2'd1;
    end

    // Edge 1 after a release loads the preset, and edge 2 leaves the word alone, because the
    // register then holds the first sample, which is dropped. From edge 3 the word follows.
    assign preset = search || released == 2'd0;
    assign live = !search && released == 2'd2;
    assign load = preset && !keep;
    assign update = live;

    // codes, the ring count loaded on the same edge as the word that carries its shift
    always_ff @(posedge clk_done or negedge rst_n) begin
        if (!rst_n) begin
            ring <= 6'b000001;
            stage <= 3'b100;
        end else if (load) begin
            ring <= preset_ring;
            stage <= preset_stage;
        end else if (live) begin
            if (ring_up) ring <= {ring[4:0], 1'b1};
            else if (ring_down) ring <= {1'b0, ring[5:1]};
        end
    end

    tdc_decode decode (
        .clk_done     (clk_done),
        .clear_n      (clear_n),
        .therm        (therm),
        .tlead        (tlead),
        .coarse       (coarse),
        .error_half   (error_half),
        .error_coarse (error_coarse),
        .coarse_valid (coarse_valid)
    );

    loop_filter #(
        .TRACK_KI_SHIFT (TRACK_KI_SHIFT),
        .FAST_KI_SHIFT  (FAST_KI_SHIFT)
    ) filter (
        .clk           (clk_done),
        .rst_n         (rst_n),
        .load          (load),
        .preset_word   (preset_fine),
        .update        (update),
        .open_loop     (open_loop),
        .open_word     (open_word),
        .shift         (live ? shift : 16'sd0),
        .acquire       (acquire),
        .fast          (acquire || boost),
        .mantissa      (mantissa),
        .exponent      (exponent),
        .error_half    (error_half),
        .error_coarse  (error_coarse),
        .coarse_valid  (coarse_valid),
        .integral      (integral),
        .addend        (addend),
        .proportional  (proportional),
        .word          (word),
        .integral_word (integral_word)
    );

    // The dither runs on every edge, on the held word where the loop does not update, so the
    // preset's fraction is not lost on the edges after a release.
    fine_dither dither (
        .clk          (clk_done),
        .rst_n        (rst_n),
        .load         (load),
        .closed       (update && !open_loop),
        .integral     (integral),
        .addend       (addend),
        .proportional (proportional),
        .word         (load ? preset_fine : (update ? open_word : word)),
        .fine         (fine_dithered)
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
