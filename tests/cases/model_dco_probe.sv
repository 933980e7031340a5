`timescale 1ps/1fs

// the model's settled frequency at every fine code of one setting, then the DCO's rising
// edges after one release at +fine
module model_dco_probe;

    import model_params::*;

    string      params;
    int         stages = 5;
    int         rings = 5;
    int         fine = 100;
    int         count = 400;
    int         edges = 0;
    logic       ref_clk = 1'b0;
    logic       hold = 1'b1;
    logic [2:0] stage_sel;
    logic [5:0] ring_en;
    logic [7:0] fine_code;
    logic       dco_clk;

    dco_model dco (
        .stage_sel (stage_sel),
        .ring_en   (ring_en),
        .fine      (fine_code),
        .ref_clk   (ref_clk),
        .hold      (hold),
        .sleep     (1'b0),
        .dco_clk   (dco_clk)
    );

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "model_dco_probe: no +params");
        void'($value$plusargs("stages=%d", stages));
        void'($value$plusargs("rings=%d", rings));
        void'($value$plusargs("fine=%d", fine));
        void'($value$plusargs("count=%d", count));
        stage_sel = stages == 3 ? 3'b001 : stages == 5 ? 3'b010 : 3'b100;
        ring_en = 6'((7'd1 << rings) - 7'd1);
        fine_code = 8'(fine);
        read_params(params);
        for (int code = 0; code < 256; code++)
            $display("code %0d mhz %.9f", code, fine_mhz(stage_index(stages), rings - 1, real'(code)));
        #1000 hold = 1'b0;
        #1000 ref_clk = 1'b1;
    end

    always @(posedge dco_clk) begin
        $display("edge %0d t_ps %.6f", edges, $realtime);
        edges++;
        if (edges == count) $finish;
    end

endmodule
