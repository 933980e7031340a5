`timescale 1ps/1fs

module loop_tb;

    import model_params::*;

    logic        ref_clk = 1'b0;
    logic        clk_dig;
    logic        clk_done;
    logic        dco_clk;
    logic        div;
    logic  [7:0] therm;
    logic        tlead;
    logic  [4:0] coarse;
    logic  [7:0] fine;
    logic  [5:0] ring_en;
    logic  [2:0] stage_sel;
    logic        hold;
    logic [11:0] fine_word;
    logic        released = 1'b0;

    string params = "model/typ.params";
    real   ref_shift_ps = 0.0;
    int    cycles = 100;
    int    hold_edges = 2;
    int    assertion_failures = 0;

    loop_logic logic_wrapper (
        .in  ({ref_clk, clk_done, therm, tlead, coarse}),
        .out ({fine, ring_en, stage_sel, hold, fine_word})
    );

    dco_path_model oscillator (
        .stage_sel (stage_sel),
        .ring_en   (ring_en),
        .fine      (fine),
        .ref_clk   (ref_clk),
        .hold      (hold),
        .sleep     (1'b0),
        .ratio_in  (4'bx),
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

    // reference, shifted from the edge after the release edge on
    initial begin
        real period;
        real edge_time;

        void'($value$plusargs("params=%s", params));
        void'($value$plusargs("ref_shift_ps=%f", ref_shift_ps));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("hold_edges=%d", hold_edges));
        read_params(params);
        period = 1e6 / ref_mhz;
        if ($abs(ref_shift_ps) > period / 2) $fatal(1, "loop_tb: reference shift %f ps over half a period", ref_shift_ps);
        for (int index = 0; ; index++) begin
            edge_time = period / 2 + index * period + (index > hold_edges ? ref_shift_ps : 0.0);
            #(edge_time - $realtime) ref_clk = 1'b1;
            #(period / 2) ref_clk = 1'b0;
        end
    end

    always @(posedge clk_done) begin
        if (!hold) released <= 1'b1;
    end

    // checks once the first done edge has loaded the preset
    always @(posedge clk_done) begin
        if (released) begin
            assert (!$isunknown(fine) && !$isunknown(fine_word) && !$isunknown(ring_en) && !$isunknown(stage_sel))
            else begin
                assertion_failures++;
                $error("unknown code after release: fine=%b word=%b ring_en=%b stage_sel=%b", fine, fine_word, ring_en, stage_sel);
            end
            assert (fine_word <= 12'd4095 && fine <= 8'd255 && (fine_word[11:4] == fine || fine_word[11:4] + 8'd1 == fine))
            else begin
                assertion_failures++;
                $error("fine code %0d does not follow the word %0d", fine, fine_word);
            end
            assert (ring_en == oscillator.ring_dco && stage_sel == oscillator.stage_dco)
            else begin
                assertion_failures++;
                $error("coarse codes moved in the run");
            end
        end
    end

    always @(pfd.paired) begin
        assert ($abs(pfd.error_ps) < 1e6 / ref_mhz)
        else begin
            assertion_failures++;
            $error("phase error %f ps over a reference period", pfd.error_ps);
        end
        $display("cycle %0d error_ps %.3f word %0d fine %0d", pfd.pairs, pfd.error_ps, fine_word, fine);
        if (pfd.pairs >= cycles) begin
            $display("assertion_failures %0d", assertion_failures);
            if (assertion_failures != 0) $fatal(1, "loop_tb: %0d assertions failed", assertion_failures);
            $display("done %0d", pfd.pairs);
            $finish;
        end
    end

    initial begin
        #(1e6 * 40);
        $fatal(1, "loop_tb: no end after 40 us");
    end

endmodule
