`timescale 1ps/1fs

module pfd_tdc_model
    import model_params::*;
(
    input  logic       ref_clk,
    input  logic       div,
    input  logic       dco_clk,
    input  logic       hold,
    output logic [7:0] therm,
    output logic       tlead,
    output logic [4:0] coarse,
    output logic       done
);

    localparam int TAPS = 8;
    localparam int COUNT_TOP = 31;

    real  ref_time;
    real  div_time;
    real  error_ps = 0.0;
    real  counted_time = 0.0;
    logic ref_seen = 1'b0;
    logic div_seen = 1'b0;
    logic enabled = 1'b0;
    int   periods = 0;
    int   pairs = 0;
    event paired;

    // A full reference period on the outputs for the logic bench's harness, on every comparison while
    // saturate is high, and with a done edge of its own as hold rises when stale is set.
    bit   saturate = 1'b0;
    bit   stale = 1'b0;

    initial begin
        therm = '0;
        tlead = 1'b0;
        coarse = '0;
        done = 1'b1;
    end

    // error > 0 when the divided edge comes after the reference edge
    task automatic measure();
        int steps;

        error_ps = div_time - ref_time;

        // the counter's clock is delayed past the divider, so the edge that made the divided edge is not counted
        if (error_ps > 0.0 && periods > 0 && counted_time > div_time - div_delay_ps - 1.0) periods = periods - 1;
        steps = int'($floor($abs(error_ps) / step_ps));
        if (steps > TAPS) steps = TAPS;

        // The capture strobe opens halfway to the done edge, which rises tdc_settle_ps after the second edge
        // as the strobe closes.
        if (saturate) begin
            therm <= #(tdc_settle_ps / 2) 8'hff;
            tlead <= #(tdc_settle_ps / 2) 1'b1;
            coarse <= #(tdc_settle_ps / 2) 5'(COUNT_TOP);
        end else begin
            therm <= #(tdc_settle_ps / 2) 8'((16'd1 << steps) - 16'd1);
            tlead <= #(tdc_settle_ps / 2) error_ps > 0.0;
            coarse <= #(tdc_settle_ps / 2) 5'(periods > COUNT_TOP ? COUNT_TOP : periods);
        end
        done <= #(tdc_settle_ps / 2) 1'b0;
        done <= #(tdc_settle_ps) 1'b1;
        ref_seen = 1'b0;
        div_seen = 1'b0;
        periods = 0;
        pairs = pairs + 1;
        -> paired;
    endtask

    // held in reset, released by the reference edge that restarts the DCO, which it does not keep
    always @(posedge hold) begin
        enabled = 1'b0;
        ref_seen = 1'b0;
        div_seen = 1'b0;
        periods = 0;
        if (stale && done) begin
            therm = 8'hff;
            tlead = 1'b1;
            coarse = 5'(COUNT_TOP);
            done = 1'b0;
            done <= #(100.0) 1'b1;
        end
    end

    always @(posedge ref_clk) begin
        if (!hold) begin
            if (!enabled) begin
                enabled = 1'b1;
            end else if (!ref_seen) begin
                ref_seen = 1'b1;
                ref_time = $realtime;
                if (div_seen) measure();
            end
        end
    end

    always @(posedge div) begin
        if (enabled && !div_seen) begin
            div_seen = 1'b1;
            div_time = $realtime;
            if (ref_seen) measure();
        end
    end

    // coarse count of DCO periods while only the first edge has arrived
    always @(posedge dco_clk) begin
        if (enabled && (ref_seen != div_seen)) begin
            periods = periods + 1;
            counted_time = $realtime;
        end
    end

endmodule
