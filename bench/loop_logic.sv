`timescale 1ps/1ps

// d_cosim maps its node lists onto these vectors MSB first:
//   in  = {clk_ref, clk_done, therm[7:0], tlead, coarse[4:0]}
//   out = {fine[7:0], ring_en[5:0], stage_sel[2:0], hold, fine_word[11:0]}
module loop_logic (
    input  logic [15:0] in,
    output logic [29:0] out
);

    logic        clk_ref;
    logic        clk_done;
    logic  [7:0] therm;
    logic        tlead;
    logic  [4:0] coarse;
    logic  [7:0] fine;
    logic [11:0] fine_word;
    logic  [5:0] ring_en;
    logic  [2:0] stage_sel;
    logic        hold = 1'b0;
    logic        rst_n = 1'b1;
    logic        started = 1'b0;
    logic        preset;
    logic        live;
    logic        loading;
    logic        updating;
    logic signed [5:0] answered;

    int preset_fine = 2048;
    int rings = 6;
    int stages = 5;
    int mantissa = 4;
    int exponent = 5;
    int hold_edges = 2;
    int acquire = 0;
    int trace = 0;
    int edges = 0;
    int done_edges = 0;

    logic  [5:0] ring_code;
    logic  [2:0] stage_code;

    assign {clk_ref, clk_done, therm, tlead, coarse} = in;
    assign out = {fine, ring_en, stage_sel, hold, fine_word};

    initial begin
        void'($value$plusargs("fine=%d", preset_fine));
        void'($value$plusargs("rings=%d", rings));
        void'($value$plusargs("stages=%d", stages));
        void'($value$plusargs("mantissa=%d", mantissa));
        void'($value$plusargs("exponent=%d", exponent));
        void'($value$plusargs("hold_edges=%d", hold_edges));
        void'($value$plusargs("acquire=%d", acquire));
        void'($value$plusargs("trace=%d", trace));
        if (preset_fine < 0 || preset_fine > 4095) $fatal(1, "loop_logic: fine=%0d is not an 8.4 word", preset_fine);
        if (rings < 1 || rings > 6) $fatal(1, "loop_logic: rings=%0d outside 1 to 6", rings);
        if (stages != 3 && stages != 5 && stages != 7) $fatal(1, "loop_logic: stages=%0d is not 3, 5 or 7", stages);
        if (mantissa < 0 || mantissa > 7 || exponent < 0 || exponent > 7) begin
            $fatal(1, "loop_logic: scale %0d %0d outside 0 to 7", mantissa, exponent);
        end
        if (hold_edges < 1) $fatal(1, "loop_logic: hold_edges=%0d", hold_edges);

        // Reset and hold start with a falling edge, because a value that is low from time zero
        // clears no register that resets on its edge.
        #1 rst_n = 1'b0;
        hold = 1'b1;
        started = 1'b1;
        done_edges = 0;
        #1000 rst_n = 1'b1;
    end

    assign ring_code = 6'((7'd1 << rings) - 7'd1);
    assign stage_code = stages == 3 ? 3'b001 : (stages == 5 ? 3'b010 : 3'b100);

    // hold falls on the falling reference edge after the counted rising edges
    always @(posedge clk_ref) edges <= edges + 1;

    always @(negedge clk_ref) begin
        if (edges >= hold_edges) hold <= 1'b0;
    end

    // Each line gives the sample that this edge registers and the error that its word answers, which
    // is the sample of the edge before. The error is read ahead of the edge's register updates.
    always @(posedge clk_done) begin
        done_edges = hold ? 0 : done_edges + 1;
        loading = preset;
        updating = live;
        answered = core.error;
        if (trace != 0 && started) begin
            $strobe("loop_logic %0t edge=%0d preset=%0d live=%0d therm=%b tlead=%b coarse=%0d answers=%0d word=%0d fine=%0d",
                    $time, done_edges, loading, updating, core.decode.therm_held, core.decode.tlead_held,
                    core.decode.coarse_held, answered, fine_word, fine);
        end
    end

    loop_core core (
        .clk_done             (clk_done),
        .rst_n                (rst_n),
        .hold                 (hold),
        .therm                (therm),
        .tlead                (tlead),
        .coarse               (coarse),
        .search               (1'b0),
        .keep                 (1'b0),
        .preset_fine          (12'(preset_fine)),
        .preset_ring          (ring_code),
        .preset_stage         (stage_code),
        .acquire              (acquire != 0),
        .boost                (1'b0),
        .mantissa             (3'(mantissa)),
        .exponent             (3'(exponent)),
        .open_loop            (1'b0),
        .open_word            (12'd0),
        .ring_up              (1'b0),
        .ring_down            (1'b0),
        .shift                (16'sd0),
        .fine                 (fine),
        .fine_word            (fine_word),
        .ring_en              (ring_en),
        .stage_sel            (stage_sel),
        .error                (),
        .error_saturated      (),
        .coarse_active        (),
        .preset               (preset),
        .live                 (live),
        .integral_word        ()
    );

endmodule
