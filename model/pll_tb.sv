`timescale 1ps/1fs

module pll_tb;

    import model_params::*;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        clk_dig;
    logic        clk_done;
    logic        dco_clk;
    logic        div;
    logic  [7:0] therm;
    logic        tlead;
    logic  [4:0] coarse;
    logic        reg_write = 1'b0;
    logic  [3:0] reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic  [7:0] fine;
    logic  [5:0] ring_en;
    logic  [2:0] stage_sel;
    logic  [3:0] ratio;
    logic        hold;
    logic        sleep;
    logic        lock;
    logic        cal_fail;
    logic [30:0] outputs;

    string params = "model/typ.params";
    int    start_ratio = 12;
    int    new_ratio = -1;
    real   run_us = 40.0;
    real   ref_phase_ps = 0.0;
    real   temp_start_c = 0.0;
    real   temp_rate = 0.0;
    real   ramp_us = 0.0;
    real   ramp_stop_c = 0.0;
    int    ramp_reverse = 0;
    int    hold_at_unlock = 0;
    int    windows = 0;
    real   standby_us = -1.0;
    real   wake_us = -1.0;
    real   temp_step_c = 0.0;
    real   ratio_us = -1.0;
    real   reset_us = -1.0;
    int    stale_error = 0;
    real   settle_ps = -1.0;
    logic  ramp_stops = 1'b0;
    int    failures = 0;
    real   period;

    pll_logic dut (
        .clk_ref   (ref_clk),
        .clk_dig   (clk_dig),
        .clk_done  (clk_done),
        .rst_n     (rst_n),
        .therm     (therm),
        .tlead     (tlead),
        .coarse    (coarse),
        .reg_write (reg_write),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .fine      (fine),
        .ring_en   (ring_en),
        .stage_sel (stage_sel),
        .ratio     (ratio),
        .hold      (hold),
        .sleep     (sleep),
        .lock      (lock),
        .cal_fail  (cal_fail)
    );

    dco_path_model oscillator (
        .stage_sel (stage_sel),
        .ring_en   (ring_en),
        .fine      (fine),
        .ref_clk   (ref_clk),
        .hold      (hold),
        .sleep     (sleep),
        .ratio_in  (ratio),
        .dco_clk   (dco_clk),
        .div       (div)
    );

    retime_model retime (
        .dco_clk (dco_clk),
        .div     (div),
        .clk_dig (clk_dig)
    );

    pfd_tdc_model pfd (
        .ref_clk (ref_clk),
        .div     (div),
        .dco_clk (dco_clk),
        .hold    (hold),
        .therm   (therm),
        .tlead   (tlead),
        .coarse  (coarse),
        .done    (clk_done)
    );

    function automatic int stage_count(input logic [2:0] code);
        return code == 3'b001 ? 3 : (code == 3'b010 ? 5 : (code == 3'b100 ? 7 : 0));
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("assertion %s at t_ns %.3f", message, $realtime / 1000.0);
    endtask

    // register writes on the falling reference edge, taken on the next rising edge
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    // the register block leaves reset two reference edges after rst_n
    task automatic start();
        repeat (3) @(posedge ref_clk);
        write_register(4'd1, 16'(start_ratio));
        write_register(4'd0, 16'd1);
        $display("event enable t_ns %.3f", $realtime / 1000.0);
    endtask

    // plusargs
    initial begin
        void'($value$plusargs("params=%s", params));
        void'($value$plusargs("ratio=%d", start_ratio));
        void'($value$plusargs("run_us=%f", run_us));
        void'($value$plusargs("ref_phase_ps=%f", ref_phase_ps));
        void'($value$plusargs("temp_c=%f", temp_start_c));
        void'($value$plusargs("temp_rate=%f", temp_rate));
        void'($value$plusargs("ramp_us=%f", ramp_us));
        if ($value$plusargs("ramp_stop_c=%f", ramp_stop_c)) ramp_stops = 1'b1;
        void'($value$plusargs("ramp_reverse=%d", ramp_reverse));
        void'($value$plusargs("hold_at_unlock=%d", hold_at_unlock));
        void'($value$plusargs("windows=%d", windows));
        void'($value$plusargs("standby_us=%f", standby_us));
        void'($value$plusargs("wake_us=%f", wake_us));
        void'($value$plusargs("temp_step_c=%f", temp_step_c));
        void'($value$plusargs("new_ratio=%d", new_ratio));
        void'($value$plusargs("ratio_us=%f", ratio_us));
        void'($value$plusargs("reset_us=%f", reset_us));
        void'($value$plusargs("stale_error=%d", stale_error));
        void'($value$plusargs("tdc_settle_ps=%f", settle_ps));
        read_params(params);
        if (settle_ps > 0.0) tdc_settle_ps = settle_ps;
        pfd.stale = stale_error != 0;
        temp_offset_c = temp_start_c;
        period = 1e6 / ref_mhz;
        if (run_us <= 0.0 || run_us > 5000.0) $fatal(1, "pll_tb: run_us=%f outside 0 to 5000", run_us);
        if (ref_phase_ps < 0.0 || ref_phase_ps >= period) $fatal(1, "pll_tb: ref_phase_ps=%f outside one period", ref_phase_ps);
        if ((standby_us >= 0.0) != (wake_us >= 0.0) || (standby_us >= 0.0 && wake_us <= standby_us))
            $fatal(1, "pll_tb: standby_us and wake_us must come together, wake after standby");
        if ((new_ratio >= 0) != (ratio_us >= 0.0)) $fatal(1, "pll_tb: new_ratio and ratio_us must come together");
    end

    // reference, first rising edge half a period plus the starting phase after the origin
    initial begin
        #(0.5 * 1e6 / ref_mhz + ref_phase_ps);
        forever begin
            ref_clk = 1'b1;
            #(period / 2) ref_clk = 1'b0;
            #(period / 2);
        end
    end

    // reset from 1 ps, so that every asynchronous reset sees an edge, then the ratio and enable writes
    initial begin
        #1 rst_n = 1'b0;
        #(5.0 * 1e6 / ref_mhz);
        rst_n = 1'b1;
        start();
    end

    initial begin
        if (reset_us >= 0.0) begin
            #(reset_us * 1e6);
            $display("event reset t_ns %.3f", $realtime / 1000.0);
            rst_n = 1'b0;
            #(2.0 * period);
            rst_n = 1'b1;
            start();
        end
    end

    // standby, with the temperature step once sleep is high, because a die cannot move 20 C while the
    // loop still runs in the few reference cycles before hold
    initial begin
        if (standby_us >= 0.0) begin
            #(standby_us * 1e6);
            write_register(4'd0, 16'd3);
            $display("event standby t_ns %.3f", $realtime / 1000.0);
            fork
                begin
                    wait (sleep);
                    temp_offset_c = temp_offset_c + temp_step_c;
                end
            join_none
            #(wake_us * 1e6 - $realtime);
            write_register(4'd0, 16'd1);
            $display("event wake t_ns %.3f", $realtime / 1000.0);
        end
    end

    initial begin
        if (ratio_us >= 0.0) begin
            #(ratio_us * 1e6);
            write_register(4'd1, 16'(new_ratio));
            $display("event ratio t_ns %.3f", $realtime / 1000.0);
        end
    end

    // temperature ramp in 10 ns steps, stopping or turning back at ramp_stop_c, or held for good
    // once lock is low in the ramp with +hold_at_unlock
    initial begin
        real direction;

        direction = temp_rate >= 0.0 ? 1.0 : -1.0;
        #(ramp_us * 1e6);
        while (temp_rate != 0.0) begin
            #(10000.0);
            temp_offset_c = temp_offset_c + temp_rate * 0.01;
            // a real die warms at about 1 C/ms, so it holds its temperature through a recalibration
            if (hold_at_unlock != 0 && !lock) temp_rate = 0.0;
            if (ramp_stops && (temp_offset_c - ramp_stop_c) * direction >= 0.0) begin
                temp_offset_c = ramp_stop_c;
                if (ramp_reverse != 0) begin
                    temp_rate = -temp_rate;
                    direction = -direction;
                    ramp_stop_c = temp_start_c;
                    ramp_reverse = 0;
                end else begin
                    temp_rate = 0.0;
                end
            end
        end
    end

    // one line a paired comparison
    always @(pfd.paired) begin
        if (!hold && !dut.search && $abs(pfd.error_ps) >= period) fail($sformatf("phase error %.1f ps over a reference period", pfd.error_ps));
        $display("cycle %0d t_ns %.3f e_ps %.3f word %.4f fine %0d rings %0d stages %0d lock %0d state %0d temp_c %.3f",
                 pfd.pairs, $realtime / 1000.0, pfd.error_ps, real'(dut.fine_word) / 16.0, fine, $countones(ring_en),
                 stage_count(stage_sel), lock, dut.state, temp_offset_c);
    end

    // lock window and the period it came from, only with +windows=1, because the model bench refuses other lines
    always @(dut.lock_window) begin
        if (windows != 0 && !$isunknown(dut.lock_window))
            $display("window steps %0d period %.4f t_ns %.3f", dut.lock_window, real'(dut.period) / 16.0,
                     $realtime / 1000.0);
    end

    always @(posedge lock) if (rst_n) $display("event lock t_ns %.3f", $realtime / 1000.0);
    always @(negedge lock) if (rst_n) $display("event unlock t_ns %.3f", $realtime / 1000.0);
    always @(posedge cal_fail) $display("event cal_fail t_ns %.3f", $realtime / 1000.0);

    // outputs known, codes legal, ratio moved only under hold
    assign outputs = {reg_rdata[0], fine, ring_en, stage_sel, ratio, hold, sleep, lock, cal_fail};

    always @(posedge ref_clk) begin
        if (rst_n && $isunknown(outputs)) fail($sformatf("unknown output %b", outputs));
        if (!hold && (ring_en != 6'((7'd1 << $countones(ring_en)) - 7'd1) || $countones(ring_en) == 0))
            fail($sformatf("ring_en %b is not a thermometer code", ring_en));
        if (!hold && stage_count(stage_sel) == 0) fail($sformatf("stage_sel %b is not one-hot", stage_sel));
    end

    always @(ratio) begin
        if (rst_n && !hold) fail($sformatf("ratio changed to %0d while hold was low", ratio));
        if (!$isunknown(ratio) && (ratio < 4'd8 || ratio > 4'd12)) fail($sformatf("ratio %0d outside 8 to 12", ratio));
    end

    always @(posedge clk_done) begin
        if (!hold && !dut.preset && !(fine == dut.fine_word[11:4] || fine == dut.fine_word[11:4] + 8'd1))
            fail($sformatf("fine code %0d does not follow the word %0d", fine, dut.fine_word));
    end

    // With +stale_error=1 every comparison of the open search reads a whole reference period, and so does
    // the TDC as hold rises. Neither may reach the word on the first two done edges after a release,
    // which keep the preset or the kept word.
    always @(dut.search or hold) pfd.saturate = stale_error != 0 && dut.search && !hold;

    int          released_edges = 3;
    logic [11:0] held_word;
    logic        kept;

    always @(negedge hold) begin
        if (rst_n) begin
            released_edges = 0;
            kept = dut.keep && !dut.search;
            held_word = dut.core.word;
        end
    end

    always @(posedge clk_done) begin
        if (!hold && rst_n && released_edges < 2) begin
            released_edges++;
            #1;
            if (kept && dut.fine_word != held_word)
                fail($sformatf("word %0d on done edge %0d after a release, not the kept %0d", dut.fine_word,
                               released_edges, held_word));
            if (!kept && dut.fine_word != dut.code_fine)
                fail($sformatf("word %0d on done edge %0d after a release, not the preset %0d", dut.fine_word,
                               released_edges, dut.code_fine));
        end
    end

    // a ring move in lock loads the word that carries its shift on the same done edge
    logic  [5:0] ring_before = '0;
    logic [11:0] word_before = '0;
    int          jump;

    always @(posedge clk_done) begin
        #1;
        jump = int'(dut.fine_word) - int'(word_before);
        if (!hold && lock && !dut.preset && ((ring_en != ring_before) != (jump > 256 || jump < -256)))
            fail($sformatf("ring_en %b to %b with a word step of %.2f LSB on one done edge", ring_before, ring_en,
                           real'(jump) / 16.0));
        ring_before = ring_en;
        word_before = dut.fine_word;
    end

    // end of the run: registers, then the verdict
    initial begin
        int values[5];

        #(run_us * 1e6);
        if (oscillator.dco.early_starts != 0) fail($sformatf("DCO started %0d times before vdco settled", oscillator.dco.early_starts));
        foreach (values[index]) begin
            reg_addr = 4'(index + 2);
            #1;
            values[index] = int'(reg_rdata);
        end
        $display("event end t_ns %.3f", $realtime / 1000.0);
        $display("regs status %0d codes %0d ring_step %0d mantissa %0d exponent %0d gain %0d",
                 values[0], values[1], values[2], values[3] % 8, values[3] / 16, values[4]);
        if (failures != 0) $fatal(1, "pll_tb: %0d assertions failed", failures);
        $finish;
    end

    // switching activity of the logic for the flow's power, with +vcd=FILE from +vcd_from_us
    initial begin
        string vcd_file;
        real   vcd_from_us;

        vcd_from_us = 0.0;
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            void'($value$plusargs("vcd_from_us=%f", vcd_from_us));
            #(vcd_from_us * 1e6);
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
        end
    end

endmodule
