`timescale 1ps/1ps

module tdc_decode (
    input  logic              clk_done,
    input  logic              clear_n,
    input  logic        [7:0] therm,
    input  logic              tlead,
    input  logic        [4:0] coarse,
    output logic signed [5:0] error_half,
    output logic signed [5:0] error_coarse,
    output logic              coarse_valid
);

    logic [7:0] therm_held;
    logic       tlead_held;
    logic [4:0] coarse_held;
    logic [3:0] count;
    logic [5:0] magnitude;

    // The TDC outputs settle only a few hundred ps ahead of done, so they are taken raw and decoded
    // from these registers in the following interval. Hold clears them at once.
    always_ff @(posedge clk_done or negedge clear_n) begin
        if (!clear_n) begin
            therm_held <= '0;
            tlead_held <= 1'b0;
            coarse_held <= '0;
        end else begin
            therm_held <= therm;
            tlead_held <= tlead;
            coarse_held <= coarse;
        end
    end

    // count the ones so that a bubble costs one step, not the code
    always_comb begin
        count = 4'd0;
        for (int tap = 0; tap < 8; tap++) begin
            count = count + {3'd0, therm_held[tap]};
        end
    end

    // error in half steps, +(2 count + 1) when the divided clock is late, and -(2 count + 1), which is
    // the complement of 2 count, when it is early
    assign magnitude  = {1'b0, count, 1'b0};
    assign error_half = tlead_held ? $signed(magnitude | 6'd1) : $signed(~magnitude);

    // the counter also sees short errors that straddle a DCO edge, so trust it only past the fine line
    assign coarse_valid = (&therm_held) && (coarse_held != 5'd0);
    assign error_coarse = tlead_held ? $signed({1'b0, coarse_held}) : -$signed({1'b0, coarse_held});

endmodule
