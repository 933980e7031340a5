`timescale 1ps/1fs

module dco_model
    import model_params::*;
(
    input  logic [2:0] stage_sel,
    input  logic [5:0] ring_en,
    input  logic [7:0] fine,
    input  logic       ref_clk,
    input  logic       hold,
    input  logic       sleep,
    output logic       dco_clk
);

    real  rate = 0.0;
    real  phase = 0.0;
    real  updated = 0.0;
    real  target;
    logic running = 1'b0;
    logic armed = 1'b0;
    real  awake_since = 0.0;
    real  applied_offset = 0.0;
    int   early_starts = 0;
    event retune;

    initial dco_clk = 1'b0;

    // phase in cycles since the last rising edge, rate in cycles per ps
    task automatic advance();
        phase = phase + ($realtime - updated) * rate;
        updated = $realtime;
    endtask

    // start gate
    always @(posedge hold) begin
        running = 1'b0;
        armed = 1'b0;
        dco_clk = 1'b0;
        -> retune;
    end

    always @(negedge hold) armed = 1'b1;

    // header: no supply while sleep is high, and vdco needs 0.5 us to settle after it falls
    always @(posedge sleep) begin
        running = 1'b0;
        dco_clk = 1'b0;
        -> retune;
    end

    always @(negedge sleep) awake_since = $realtime;

    always @(posedge ref_clk) begin
        if (armed && !hold && sleep !== 1'b1) begin
            armed = 1'b0;
            if ($realtime - awake_since < 500000.0) early_starts++;
            #(start_delay_ps);
            applied_offset = temp_offset_c;
            rate = dco_mhz(stage_sel, ring_en, fine) * 1e-6;
            phase = 0.0;
            updated = $realtime;
            running = 1'b1;
            dco_clk = 1'b1;
            -> retune;
        end
    end

    // a code change acts from the moment it arrives
    always @(fine or ring_en or stage_sel) begin
        if (running) begin
            advance();
            applied_offset = temp_offset_c;
            rate = dco_mhz(stage_sel, ring_en, fine) * 1e-6;
            -> retune;
        end
    end

    // temperature drift at fixed codes, polled only where the parameters give one
    always begin
        #(1000.0);
        if (drift_pct_per_c != 0.0 && running && temp_offset_c != applied_offset) begin
            advance();
            applied_offset = temp_offset_c;
            rate = dco_mhz(stage_sel, ring_en, fine) * 1e-6;
            -> retune;
        end
    end

    always begin
        wait (running);
        target = phase < 0.5 ? 0.5 : 1.0;
        fork
            #((target - phase) / rate);
            @(retune);
        join_any
        disable fork;
        if (running) begin
            advance();
            if (phase >= target - 1e-6) begin
                phase = target == 1.0 ? 0.0 : 0.5;
                dco_clk = target == 1.0;
            end
        end
    end

endmodule
