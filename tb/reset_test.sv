`timescale 1ps/1ps

module reset_test;

    localparam int REF_HALF_PS = 10000;
    localparam int DIG_HALF_PS = 10370;
    localparam int DONE_DELAY_PS = 2300;
    localparam int ADDRESSES = 16;

    logic        clk_ref = 1'b0;
    logic        clk_dig = 1'b0;
    logic        clk_done;
    logic        rst_n;
    logic  [7:0] therm;
    logic        tlead;
    logic  [4:0] coarse;
    logic        reg_write;
    logic  [3:0] reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] reg_rdata;
    logic  [7:0] fine;
    logic  [5:0] ring_en;
    logic  [2:0] stage_sel;
    logic  [3:0] ratio;
    logic        hold;
    logic        sleep;
    logic        lock;
    logic        cal_fail;

    int   unknowns = 0;
    bit   dig_running = 1'b1;
    bit   toggling = 1'b0;
    bit   writing = 1'b0;
    int   seed = 7;

    pll_logic dut (
        .clk_ref   (clk_ref),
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

    // clk_dig runs off the reference on purpose, so edges of the two domains drift past each other
    always #(REF_HALF_PS) clk_ref = ~clk_ref;
    always #(DIG_HALF_PS) clk_dig = dig_running ? ~clk_dig : 1'b0;

    // the done edge follows the comparison, and both stop while the DCO is held
    assign #(DONE_DELAY_PS) clk_done = clk_dig;

    // detector inputs change away from the clk_dig edges
    always @(negedge clk_dig) begin
        if (toggling) begin
            therm <= 8'((16'd1 << ($urandom(seed) % 9)) - 16'd1);
            tlead <= $urandom(seed) % 2;
            coarse <= ($urandom(seed) % 4 == 0) ? 5'($urandom(seed)) : 5'd0;
        end
    end

    // register bus noise, only while reset is low
    always @(negedge clk_ref) begin
        if (writing) begin
            reg_write <= $urandom(seed) % 2;
            reg_addr <= 4'($urandom(seed));
            reg_wdata <= 16'($urandom(seed));
        end
    end

    task automatic unknown_inputs();
        toggling = 1'b0;
        writing = 1'b0;
        therm = 'x;
        tlead = 'x;
        coarse = 'x;
        reg_write = 'x;
        reg_addr = 'x;
        reg_wdata = 'x;
    endtask

    task automatic count(input string point, input string name, input logic [15:0] value);
        if ($isunknown(value)) begin
            unknowns++;
            $display("unknown %s %s %b", point, name, value);
        end
    endtask

    task automatic check(input string point);
        logic [3:0] kept;

        count(point, "fine", 16'(fine));
        count(point, "ring_en", 16'(ring_en));
        count(point, "stage_sel", 16'(stage_sel));
        count(point, "ratio", 16'(ratio));
        count(point, "hold", 16'(hold));
        count(point, "sleep", 16'(sleep));
        count(point, "lock", 16'(lock));
        count(point, "cal_fail", 16'(cal_fail));

        kept = reg_addr;
        for (int address = 0; address < ADDRESSES; address++) begin
            reg_addr = 4'(address);
            #1;
            count(point, $sformatf("reg_rdata[%0d]", address), reg_rdata);
        end
        reg_addr = kept;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        reg_write = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge clk_ref);
        reg_write = 1'b0;
    endtask

    // reset with unknown, then toggling inputs, and a release between clock edges
    task automatic reset_and_release(input string name, input int release_ps);
        rst_n = 1'b0;
        unknown_inputs();
        repeat (4) @(posedge clk_ref);
        toggling = 1'b1;
        writing = 1'b1;
        repeat (8) @(posedge clk_ref);
        check({name, "_in_reset"});

        @(posedge clk_ref);
        writing = 1'b0;
        reg_write = 1'b0;
        reg_addr = '0;
        reg_wdata = '0;
        #(release_ps) rst_n = 1'b1;
        #1 check({name, "_released"});

        repeat (4) @(posedge clk_ref);
        if (dig_running) repeat (4) @(posedge clk_dig);
        #1 check({name, "_edges"});
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));

        reset_and_release("cold", 3170);

        // run a cold start with a moving detector, then reset in the middle of it
        write(4'd1, 16'd10);
        write(4'd0, 16'd1);
        repeat (200) @(posedge clk_ref);
        #1 check("running");
        #(4410) reset_and_release("again", 12830);

        // clk_dig and the done edges stop while hold is high, so their domains must leave reset with no
        // edge of their own
        repeat (20) @(posedge clk_ref);
        dig_running = 1'b0;
        reset_and_release("stopped", 5550);
        dig_running = 1'b1;

        $display("reset_unknowns %0d", unknowns);
        $finish;
    end

endmodule
