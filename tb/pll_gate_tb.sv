`timescale 1ps/1fs

module pll_gate_tb;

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

    string params = "model/typ.params";
    string vcd_file = "";
    int    start_ratio = 12;
    real   run_us = 35.0;
    real   vcd_from_us = 30.0;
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

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    initial begin
        void'($value$plusargs("params=%s", params));
        void'($value$plusargs("ratio=%d", start_ratio));
        void'($value$plusargs("run_us=%f", run_us));
        void'($value$plusargs("vcd=%s", vcd_file));
        void'($value$plusargs("vcd_from_us=%f", vcd_from_us));
        read_params(params);
        period = 1e6 / ref_mhz;
    end

    initial begin
        #(0.5 * 1e6 / ref_mhz);
        forever begin
            ref_clk = 1'b1;
            #(period / 2) ref_clk = 1'b0;
            #(period / 2);
        end
    end

    // reset from 1 ps, then the ratio and enable writes, as in the logic bench
    initial begin
        #1 rst_n = 1'b0;
        #(5.0 * 1e6 / ref_mhz);
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        write_register(4'd1, 16'(start_ratio));
        write_register(4'd0, 16'd1);
        $display("event enable t_ns %.3f", $realtime / 1000.0);
    end

    always @(posedge lock) if (rst_n) $display("event lock t_ns %.3f", $realtime / 1000.0);
    always @(negedge lock) if (rst_n) $display("event unlock t_ns %.3f", $realtime / 1000.0);
    always @(posedge cal_fail) if (rst_n) $display("event cal_fail t_ns %.3f", $realtime / 1000.0);

    // OpenSTA matches a VCD to pins, not nets, so each cell's ports are dumped one level down
    initial begin
        #1;
        if (vcd_file != "") begin
            #(vcd_from_us * 1e6);
            $dumpfile(vcd_file);
            $dumpvars(2, dut);
        end
    end

    initial begin
        #1;
        #(run_us * 1e6);
        $display("event end t_ns %.3f", $realtime / 1000.0);
        $finish;
    end

endmodule
