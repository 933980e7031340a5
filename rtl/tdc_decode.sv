`timescale 1ps/1ps

module tdc_decode (
    input  logic              [7:0] therm,
    input  logic                    tlead,
    input  logic              [4:0] coarse,
    output logic signed       [5:0] error_half,
    output logic signed       [5:0] error_coarse,
    output logic                    coarse_valid
);

    logic [3:0] count;
    logic [5:0] magnitude;

    // count the ones so that a bubble costs one step, not the code
    always_comb begin
        count = 4'd0;
        for (int tap = 0; tap < 8; tap++) begin
            count = count + {3'd0, therm[tap]};
        end
    end

    // error in half steps, +(2 count + 1) when the divided clock is late
    assign magnitude  = {1'b0, count, 1'b1};
    assign error_half = tlead ? $signed(magnitude) : -$signed(magnitude);

    // the counter also sees short errors that straddle a DCO edge, so trust it only past the fine line
    assign coarse_valid = (count == 4'd8) && (coarse != 5'd0);
    assign error_coarse = tlead ? $signed({1'b0, coarse}) : -$signed({1'b0, coarse});

endmodule
