`timescale 1ps/1ps

module loop_core_tb;

    localparam time PERIOD = 20000;

    logic        clk_dig = 1'b0;
    logic        rst_n = 1'b1;
    logic  [7:0] therm = 8'h00;
    logic        tlead = 1'b0;
    logic  [4:0] coarse = 5'd0;
    logic        acquire = 1'b0;
    logic        preset = 1'b0;
    logic        keep = 1'b0;
    logic        load_gains = 1'b0;
    logic        open_loop = 1'b0;
    logic [11:0] open_word = 12'd0;
    logic        ring_up = 1'b0;
    logic        ring_down = 1'b0;
    logic signed [15:0] shift = 16'sd0;
    logic [11:0] integral_word;
    logic [11:0] preset_fine = 12'd0;
    logic  [5:0] preset_ring = 6'd0;
    logic  [2:0] preset_stage = 3'd0;
    logic [15:0] track_kp = 16'd0;
    logic [15:0] track_ki = 16'd0;
    logic [15:0] acq_kp = 16'd0;
    logic [15:0] acq_ki = 16'd0;
    logic [15:0] acq_kp_coarse = 16'd0;
    logic [15:0] acq_ki_coarse = 16'd0;
    logic  [7:0] fine;
    logic [11:0] fine_word;
    logic  [5:0] ring_en;
    logic  [2:0] stage_sel;

    logic       [28:0] outputs;
    logic signed [5:0] error_half;
    logic signed [5:0] error_coarse;
    logic              coarse_valid;

    int failures = 0;
    int checks = 0;

    loop_core dut (
        .clk_done             (clk_dig),
        .rst_n                (rst_n),
        .therm                (therm),
        .tlead                (tlead),
        .coarse               (coarse),
        .acquire              (acquire),
        .preset               (preset),
        .keep                 (keep),
        .preset_fine          (preset_fine),
        .preset_ring          (preset_ring),
        .preset_stage         (preset_stage),
        .preset_track_kp      (track_kp),
        .preset_track_ki      (track_ki),
        .preset_acq_kp        (acq_kp),
        .preset_acq_ki        (acq_ki),
        .preset_acq_kp_coarse (acq_kp_coarse),
        .preset_acq_ki_coarse (acq_ki_coarse),
        .load_gains           (load_gains),
        .open_loop            (open_loop),
        .open_word            (open_word),
        .ring_up              (ring_up),
        .ring_down            (ring_down),
        .shift                (shift),
        .fine                 (fine),
        .fine_word            (fine_word),
        .ring_en              (ring_en),
        .stage_sel            (stage_sel),
        .error                (),
        .error_saturated      (),
        .coarse_active        (),
        .integral_word        (integral_word)
    );

    tdc_decode decode (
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
            #(PERIOD / 2) clk_dig = 1'b1;
            #(PERIOD / 2) clk_dig = 1'b0;
        end
    endtask

    function automatic logic [7:0] thermometer(input int count);
        return 8'((16'd1 << count) - 16'd1);
    endfunction

    task automatic tdc(input int count, input logic late, input int periods = 0);
        therm = thermometer(count);
        tlead = late;
        coarse = 5'(periods);
    endtask

    // preset with the given word and gains, one clk_dig edge to load, then release
    task automatic load(input int word, input int kp, input int ki,
                        input int kp_acq = 0, input int ki_acq = 0, input int kp_coarse = 0, input int ki_coarse = 0);
        preset_fine = 12'(word);
        track_kp = 16'(kp);
        track_ki = 16'(ki);
        acq_kp = 16'(kp_acq);
        acq_ki = 16'(ki_acq);
        acq_kp_coarse = 16'(kp_coarse);
        acq_ki_coarse = 16'(ki_coarse);
        preset = 1'b1;
        tick();
        preset = 1'b0;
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
        check("reset word", fine_word, 2048);
        check("reset rings", ring_en, 6'b000001);
        check("reset stages", stage_sel, 3'b100);
        check("reset unknowns", $isunknown(outputs), 0);
        rst_n = 1'b1;

        // preset reaches the outputs with no clock
        preset_fine = 12'd1608;
        preset_ring = 6'b111111;
        preset_stage = 3'b010;
        preset = 1'b1;
        #1000;
        check("preset fine", fine, 100);
        check("preset word", fine_word, 1608);
        check("preset rings", ring_en, 6'b111111);
        check("preset stages", stage_sel, 3'b010);

        // decode over every count and both signs
        for (int count = 0; count <= 8; count++) begin
            tdc(count, 1'b1);
            #1;
            check($sformatf("late %0d", count), error_half, 2 * count + 1);
            tdc(count, 1'b0);
            #1;
            check($sformatf("early %0d", count), error_half, -(2 * count + 1));
        end
        therm = 8'b1111_0111;
        tlead = 1'b1;
        #1;
        check("bubble", error_half, 15);
        tdc(5, 1'b1, 3);
        #1;
        check("coarse ignored inside the line", coarse_valid, 0);
        tdc(8, 1'b1, 0);
        #1;
        check("coarse zero", coarse_valid, 0);
        tdc(8, 1'b1, 3);
        #1;
        check("coarse valid", coarse_valid, 1);
        check("coarse late", error_coarse, 3);
        tdc(8, 1'b0, 31);
        #1;
        check("coarse early", error_coarse, -31);

        // preset holds through clk_dig edges and the codes stay after release
        tdc(8, 1'b1);
        load(1608, 4096, 16384);
        tick(2);
        preset = 1'b1;
        tick(3);
        check("word held by preset", fine_word, 1608);
        preset = 1'b0;
        #1;
        check("rings kept", ring_en, 6'b111111);
        check("stages kept", stage_sel, 3'b010);

        // proportional path, Kp = 1 LSB per step, both signs
        load(2048, 4096, 0);
        tdc(8, 1'b1);
        tick();
        check("late raises the word", fine_word, 2048 + 136);
        tdc(8, 1'b0);
        tick();
        check("early lowers the word", fine_word, 2048 - 136);
        tdc(0, 1'b1);
        tick();
        check("half step", fine_word, 2048 + 8);

        // integral path, KI = 1/16 LSB per step: 32 half steps make one LSB
        load(2048, 0, 16384);
        tdc(0, 1'b1);
        tick(32);
        check("integral up", fine_word, 2064);
        tdc(0, 1'b0);
        tick(64);
        check("integral down", fine_word, 2032);

        // no jump on release with zero gains
        load(1608, 0, 0);
        tdc(8, 1'b1);
        tick(4);
        check("release without jump", fine_word, 1608);

        // clamps at both ends, and the integrator does not wind up
        load(4000, 4096, 262143 >> 2);
        tdc(8, 1'b1);
        tick(8);
        check("top word", fine_word, 4095);
        check("top fine", fine, 255);
        tdc(8, 1'b0);
        tick();
        check("leaves the top", fine_word < 4095 - 136, 1);
        load(100, 4096, 65535);
        tdc(8, 1'b0);
        tick(8);
        check("bottom word", fine_word, 0);
        check("bottom fine", fine, 0);

        // acquisition gear: fine gains inside the line, coarse gains past it
        load(2048, 0, 0, 4096, 0, 256, 0);
        acquire = 1'b1;
        tdc(4, 1'b1, 1);
        tick();
        check("acquisition fine", fine_word, 2048 + 72);
        tdc(8, 1'b1, 3);
        tick();
        check("acquisition coarse late", fine_word, 2048 + 48);
        tdc(8, 1'b0, 2);
        tick();
        check("acquisition coarse early", fine_word, 2048 - 32);
        acquire = 1'b0;
        tick();
        check("tracking ignores coarse", fine_word, 2048);

        // the integrator carries across a change of gear
        load(2048, 0, 16384, 0, 0, 0, 16384);
        acquire = 1'b1;
        tdc(8, 1'b1, 1);
        tick(2);
        check("coarse integral", fine_word, 2048 + 32);
        acquire = 1'b0;
        tdc(0, 1'b1);
        tick(2);
        check("integral kept", fine_word, 2048 + 32 + 1);

        // dither: 5/16 gives five carries in sixteen, never two in a row
        load(16 * 100 + 5, 0, 0);
        sum = 0;
        carries = 0;
        longest_run = 0;
        run = 0;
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

        load(16 * 77, 0, 0);
        sum = 0;
        for (int cycle = 0; cycle < 16; cycle++) begin
            tick();
            sum += fine;
        end
        check("no fraction no dither", sum, 16 * 77);

        load(4095, 0, 0);
        tick(16);
        check("dither saturates", fine, 255);

        // open loop: the word follows open_word and the integrator stays frozen
        load(1600, 4096, 16384);
        tdc(8, 1'b1);
        open_word = 12'd2000;
        open_loop = 1'b1;
        tick(3);
        check("open word", fine_word, 2000);
        check("frozen integrator", integral_word, 1600);
        open_loop = 1'b0;

        // ring move with the integrator shifted in the same cycle, both ways
        preset_ring = 6'b000111;
        load(3000, 0, 0);
        ring_up = 1'b1;
        shift = -16'sd1904;
        tick();
        ring_up = 1'b0;
        shift = 16'sd0;
        check("ring up", ring_en, 6'b001111);
        check("shifted word", fine_word, 3000 - 1904);
        ring_down = 1'b1;
        shift = 16'sd1904;
        tick();
        ring_down = 1'b0;
        shift = 16'sd0;
        check("ring down", ring_en, 6'b000111);
        check("shifted back", fine_word, 3000);

        // a preset with keep holds every state and drops the sample
        tdc(0, 1'b1);
        load(1000, 0, 16384);
        tick(4);
        keep = 1'b1;
        preset = 1'b1;
        preset_fine = 12'd100;
        preset_ring = 6'b111111;
        tdc(8, 1'b1);
        tick(2);
        check("kept word", fine_word, 1000 + 2);
        check("kept rings", ring_en, 6'b000111);
        preset = 1'b0;
        keep = 1'b0;

        // gains loaded while running
        load(2048, 0, 0);
        track_kp = 16'd4096;
        load_gains = 1'b1;
        tick();
        load_gains = 1'b0;
        tdc(0, 1'b1);
        tick();
        check("loaded kp", fine_word, 2048 + 8);

        // asynchronous reset
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        check("async reset word", fine_word, 2048);
        check("async reset unknowns", $isunknown(outputs), 0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "loop_core_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
