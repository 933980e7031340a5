`timescale 1ps/1ps

module loop_core_tb;

    localparam time PERIOD = 20000;

    logic        clk_done = 1'b0;
    logic        rst_n = 1'b1;
    logic        hold = 1'b0;
    logic  [7:0] therm = 8'h00;
    logic        tlead = 1'b0;
    logic  [4:0] coarse = 5'd0;
    logic        search = 1'b0;
    logic        keep = 1'b0;
    logic [11:0] preset_fine = 12'd2048;
    logic  [5:0] preset_ring = 6'b000001;
    logic  [2:0] preset_stage = 3'b100;
    logic        acquire = 1'b0;
    logic        boost = 1'b0;
    logic  [2:0] mantissa = 3'd0;
    logic  [2:0] exponent = 3'd0;
    logic        open_loop = 1'b0;
    logic [11:0] open_word = 12'd0;
    logic        ring_up = 1'b0;
    logic        ring_down = 1'b0;
    logic signed [15:0] shift = 16'sd0;
    logic  [7:0] fine;
    logic [11:0] fine_word;
    logic  [5:0] ring_en;
    logic  [2:0] stage_sel;
    logic signed [5:0] error;
    logic        error_saturated;
    logic        coarse_active;
    logic        preset;
    logic        live;
    logic [11:0] integral_word;

    logic       [28:0] outputs;
    logic signed [5:0] error_half;
    logic signed [5:0] error_coarse;
    logic              coarse_valid;
    logic       [11:0] word_before;
    logic        [5:0] ring_before;

    int failures = 0;
    int checks = 0;

    loop_core dut (
        .clk_done        (clk_done),
        .rst_n           (rst_n),
        .hold            (hold),
        .therm           (therm),
        .tlead           (tlead),
        .coarse          (coarse),
        .search          (search),
        .keep            (keep),
        .preset_fine     (preset_fine),
        .preset_ring     (preset_ring),
        .preset_stage    (preset_stage),
        .acquire         (acquire),
        .boost           (boost),
        .mantissa        (mantissa),
        .exponent        (exponent),
        .open_loop       (open_loop),
        .open_word       (open_word),
        .ring_up         (ring_up),
        .ring_down       (ring_down),
        .shift           (shift),
        .fine            (fine),
        .fine_word       (fine_word),
        .ring_en         (ring_en),
        .stage_sel       (stage_sel),
        .error           (error),
        .error_saturated (error_saturated),
        .coarse_active   (coarse_active),
        .preset          (preset),
        .live            (live),
        .integral_word   (integral_word)
    );

    tdc_decode decode (
        .clk_done     (clk_done),
        .clear_n      (rst_n),
        .therm        (therm),
        .tlead        (tlead),
        .coarse       (coarse),
        .error_half   (error_half),
        .error_coarse (error_coarse),
        .coarse_valid (coarse_valid)
    );

    // Icarus 13 misreads $isunknown of a concatenation after the first call, so test one vector
    assign outputs = {fine, fine_word, ring_en, stage_sel};

    task automatic check(input string what, input longint got, input longint expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: got %0d, expected %0d", what, got, expected);
        end
    endtask

    task automatic tick(input int count = 1);
        repeat (count) begin
            #(PERIOD / 2) clk_done = 1'b1;
            #(PERIOD / 2) clk_done = 1'b0;
        end
    endtask

    task automatic tdc(input int count, input logic late, input int periods = 0);
        therm = 8'((16'd1 << count) - 16'd1);
        tlead = late;
        coarse = 5'(periods);
    endtask

    // hold, then the preset edge and the edge of the dropped sample
    task automatic restart(input int word, input int scale_mantissa = 0, input int scale_exponent = 0);
        hold = 1'b1;
        preset_fine = 12'(word);
        mantissa = 3'(scale_mantissa);
        exponent = 3'(scale_exponent);
        #(PERIOD / 4) hold = 1'b0;
        tick(2);
    endtask

    initial begin
        int sum;
        int carries;
        int longest_run;
        int run;

        // reset values
        #100 rst_n = 1'b0;
        #1000;
        check("reset fine", fine, 128);
        check("reset rings", ring_en, 6'b000001);
        check("reset stages", stage_sel, 3'b100);
        check("reset unknowns", $isunknown(outputs), 0);
        hold = 1'b1;
        rst_n = 1'b1;

        // the preset reaches the outputs under hold with no clock
        preset_fine = 12'd1608;
        preset_ring = 6'b111111;
        preset_stage = 3'b010;
        #1000;
        check("preset fine", fine, 100);
        check("preset word", fine_word, 1608);
        check("preset rings", ring_en, 6'b111111);
        check("preset stages", stage_sel, 3'b010);
        check("preset under hold", preset, 1);
        check("not live under hold", live, 0);

        // decode from the registered outputs, every count and both signs
        for (int count = 0; count <= 8; count++) begin
            tdc(count, 1'b1);
            tick();
            check($sformatf("late %0d", count), error_half, 2 * count + 1);
            tdc(count, 1'b0);
            tick();
            check($sformatf("early %0d", count), error_half, -(2 * count + 1));
        end
        therm = 8'b1111_0111;
        tlead = 1'b1;
        tick();
        check("bubble", error_half, 15);
        tdc(5, 1'b1, 3);
        tick();
        check("coarse ignored inside the line", coarse_valid, 0);
        tdc(8, 1'b1, 0);
        tick();
        check("coarse zero", coarse_valid, 0);
        tdc(8, 1'b1, 3);
        tick();
        check("coarse valid", coarse_valid, 1);
        check("coarse late", error_coarse, 3);
        tdc(8, 1'b0, 31);
        tick();
        check("coarse early", error_coarse, -31);
        tdc(5, 1'b1);
        #1;
        check("decode waits for its edge", error_half, -17);

        // hold clears the capture register at once
        tdc(8, 1'b1, 31);
        hold = 1'b0;
        tick(3);
        check("captured before hold", error, 17);
        hold = 1'b1;
        #1;
        check("cleared by hold", error, -1);
        check("no coarse after hold", coarse_active, 0);

        // a full-period sample at the release leaves the word on edges 1 and 2, and edge 3 takes it
        preset_fine = 12'd2048;
        #(PERIOD / 4) hold = 1'b0;
        check("edge 1 is a preset edge", preset, 1);
        tick();
        check("edge 1 preset", fine_word, 2048);
        check("edge 2 is not a preset edge", preset, 0);
        check("edge 2 not live", live, 0);
        tick();
        check("edge 2 holds the word", fine_word, 2048);
        check("edge 3 live", live, 1);
        tick();
        check("edge 3 moves the word", fine_word != 2048, 1);

        // proportional and integral path at Kp = 1 LSB a step, KI = Kp / 128, on the previous edge's sample
        tdc(8, 1'b1);
        restart(2048);
        tick();
        check("late raises the word", fine_word, 2048 + 136 + 1);
        tick();
        check("integral grows", fine_word, 2048 + 136 + 2);
        tdc(8, 1'b1);
        restart(2048);
        tdc(8, 1'b0);
        tick();
        check("sample of the edge before", fine_word, 2048 + 136 + 1);
        tick();
        check("then the new sample", fine_word, 2048 - 136);
        tdc(8, 1'b0);
        restart(2048);
        tick(2);
        check("early lowers the word", fine_word, 2048 - 136 - 3);
        tdc(0, 1'b1);
        restart(2048);
        tick(2);
        check("half step", fine_word, 2048 + 8);

        // (1 + 4 / 8) 2^-3 gives 3/16 LSB a step
        tdc(8, 1'b1);
        restart(2048, 4, 3);
        tick(2);
        check("scaled", fine_word, 2048 + 25);

        // fast gears with twice Kp and KI = 2 Kp / 64, and the coarse count only in acquisition
        tdc(8, 1'b1, 3);
        acquire = 1'b1;
        restart(2048, 0, 4);
        tick(2);
        check("acquisition on the coarse count", fine_word, 2444);
        acquire = 1'b0;
        boost = 1'b1;
        restart(2048, 0, 4);
        tick(2);
        check("boost on the fine error", fine_word, 2065);
        boost = 1'b0;
        restart(2048, 0, 4);
        tick(2);
        check("tracking ignores the coarse count", fine_word, 2048 + 8);

        // clamps at both ends, and the integrator does not wind up
        tdc(8, 1'b1);
        restart(4000);
        tick(8);
        check("top word", fine_word, 4095);
        check("top fine", fine, 255);
        tdc(8, 1'b0);
        tick(2);
        check("leaves the top", fine_word < 4095 - 136, 1);
        restart(100);
        tick(8);
        check("bottom word", fine_word, 0);
        check("bottom fine", fine, 0);

        // dither of 5/16 gives five carries in sixteen, never two in a row
        tdc(0, 1'b1);
        restart(16 * 100 + 5, 0, 7);
        sum = 0;
        carries = 0;
        longest_run = 0;
        run = 0;
        open_word = 12'(16 * 100 + 5);
        open_loop = 1'b1;
        tick(2);
        for (int cycle = 0; cycle < 16; cycle++) begin
            tick();
            sum += fine;
            if (fine == 101) begin
                carries++;
                run++;
            end else begin
                check("dither level", fine, 100);
                run = 0;
            end
            if (run > longest_run) longest_run = run;
        end
        check("dither mean", sum, 16 * 100 + 5);
        check("dither carries", carries, 5);
        check("dither spread", longest_run, 1);
        open_word = 12'(16 * 77);
        tick();
        sum = 0;
        for (int cycle = 0; cycle < 16; cycle++) begin
            tick();
            sum += fine;
        end
        check("no fraction no dither", sum, 16 * 77);

        // open loop, where the word follows open_word and the integrator stays frozen
        tdc(8, 1'b1);
        restart(1600);
        open_word = 12'd2000;
        tick(3);
        check("open word", fine_word, 2000);
        check("frozen integrator", integral_word, 1600);
        open_loop = 1'b0;

        // a ring move and its integrator shift reach the ring and the word on one done edge
        tdc(0, 1'b1);
        preset_ring = 6'b000111;
        restart(3000, 0, 7);
        tick(2);
        ring_up = 1'b1;
        shift = -16'sd1904;
        word_before = fine_word;
        ring_before = ring_en;
        #(PERIOD / 4);
        check("nothing moves between edges", {fine_word, ring_en}, {word_before, ring_before});
        tick();
        ring_up = 1'b0;
        shift = 16'sd0;
        check("ring up", ring_en, 6'b001111);
        check("shifted word on the same edge", fine_word, word_before - 1904);
        ring_down = 1'b1;
        shift = 16'sd1904;
        tick();
        ring_down = 1'b0;
        shift = 16'sd0;
        check("ring down", ring_en, 6'b000111);
        check("shifted back", fine_word, word_before);

        // moves and shifts wait for a live edge
        hold = 1'b1;
        #(PERIOD / 4) hold = 1'b0;
        ring_up = 1'b1;
        shift = -16'sd1904;
        tick(2);
        check("no move on edges 1 and 2", ring_en, 6'b000111);
        ring_up = 1'b0;
        shift = 16'sd0;

        // a preset with keep holds every state, and search presets on every edge
        tdc(0, 1'b1);
        restart(1000, 0, 0);
        tick(4);
        word_before = fine_word;
        hold = 1'b1;
        keep = 1'b1;
        preset_fine = 12'd100;
        preset_ring = 6'b111111;
        #(PERIOD / 4) hold = 1'b0;
        tdc(8, 1'b1);
        tick(2);
        check("kept word", fine_word, word_before);
        check("kept rings", ring_en, 6'b000111);
        keep = 1'b0;
        search = 1'b1;
        tick(4);
        check("search presets", fine_word, 100);
        check("search rings", ring_en, 6'b111111);
        check("search not live", live, 0);
        search = 1'b0;

        // asynchronous reset
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        check("async reset fine", fine, 6);
        check("async reset unknowns", $isunknown(outputs), 0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "loop_core_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
