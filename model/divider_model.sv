`timescale 1ps/1fs

module divider_model
    import model_params::*;
(
    input  logic       dco_clk,
    input  logic       ref_clk,
    input  logic       hold,
    input  logic [3:0] ratio_in,
    output logic       div
);

    int   count = 0;
    int   modulus;
    logic armed = 1'b0;
    logic running = 1'b0;
    logic started = 1'b0;

    initial div = 1'b0;

    always @(posedge hold) begin
        running = 1'b0;
        armed = 1'b0;
        started = 1'b0;
        div <= 1'b0;
    end

    always @(negedge hold) armed = 1'b1;

    always @(posedge ref_clk) begin
        if (armed && !hold) begin
            armed = 1'b0;
            running = 1'b1;
        end
    end

    // the first DCO edge after release is edge 0, the divided edge follows every ratio edges, with the
    // ratio from the port where it is driven and from the parameter file elsewhere
    always @(posedge dco_clk) begin
        modulus = $isunknown(ratio_in) ? ratio : int'(ratio_in);
        if (running) begin
            if (!started) begin
                started = 1'b1;
                count = 0;
            end else begin
                count = count + 1;
                if (count == modulus) begin
                    count = 0;
                    div <= #(div_delay_ps) 1'b1;
                end else if (count == modulus / 2) begin
                    div <= #(div_delay_ps) 1'b0;
                end
            end
        end
    end

endmodule
