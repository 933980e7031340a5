`timescale 1ps/1ps

module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_slgcp_1 gate (
        .CLK  (clock),
        .GATE (enable),
        .SCE  (1'b0),
        .GCLK (gated)
    );
`else
    logic enable_held;

    // the enable passes while the clock is low, so a gated edge is never cut short
    always_latch begin
        if (!clock) enable_held = enable;
    end

    assign gated = clock && enable_held;
`endif

endmodule
