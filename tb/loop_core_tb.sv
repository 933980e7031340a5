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
    logic  [2:0] exponent = 3'd7;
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

    logic [28:0] outputs;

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

    // Icarus 13 misreads $isunknown of a concatenation after the first call, so test one vector
    assign outputs = {fine, fine_word, ring_en, stage_sel};

    task automatic check(input string what, input longint got, input longint expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: got %0d, expected %0d", what, got, expected);
        end
    endtask

    // inputs change halfway between done edges
    task automatic tick(input int count = 1);
        repeat (count) begin
            #(PERIOD / 2) clk_done = 1'b1;
            #(PERIOD / 2) clk_done = 1'b0;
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

    // hold high and low again with new preset codes, and the scale
    task automatic restart(input int word, input int scale_mantissa, input int scale_exponent,
                           input logic [5:0] ring = 6'b000001);
        hold = 1'b1;
        preset_fine = 12'(word);
        preset_ring = ring;
        preset_stage = 3'b010;
        mantissa = 3'(scale_mantissa);
        exponent = 3'(scale_exponent);
        #(PERIOD / 4) hold = 1'b0;
        #(PERIOD / 4);
    endtask

    // restart, the preset edge and the edge whose sample is dropped, so the next edge is live
    task automatic restart_live(input int word, input int scale_mantissa, input int scale_exponent,
                           input logic [5:0] ring = 6'b000001);
        restart(word, scale_mantissa, scale_exponent, ring);
        tick(2);
    endtask

    initial begin
        int sum;
        int carries;
        int longest_run;
        int run;
        int kept_word;
        logic [5:0] kept_ring;

        // reset values, seen with keep because a reset is also a preset edge
        keep = 1'b1;
        #100 rst_n = 1'b0;
        #1000;
        check("reset fine", fine, 128);
        check("reset word", fine_word, 2048);
        check("reset rings", ring_en, 6'b000001);
        check("reset stages", stage_sel, 3'b100);
        check("reset unknowns", $isunknown(outputs), 0);
        check("reset is a preset edge", preset, 1);
        keep = 1'b0;
        #1000 rst_n = 1'b1;

        // preset reaches the outputs with no done edge
        hold = 1'b1;
        preset_fine = 12'd1608;
        preset_ring = 6'b111111;
        preset_stage = 3'b010;
        #1000;
        check("preset fine", fine, 100);
        check("preset word", fine_word, 1608);
        check("preset rings", ring_en, 6'b111111);
        check("preset stages", stage_sel, 3'b010);
        check("preset while held", preset, 1);
        check("not live while held", live, 0);
        hold = 1'b0;

        // decode of every count and sign from the registered inputs
        restart_live(2048, 0, 7);
        for (int count = 0; count <= 8; count++) begin
            tdc(count, 1'b1);
            #1;
            check($sformatf("late %0d not read before its edge", count), error, count == 0 ? -1 : -(2 * count - 1));
            tick();
            check($sformatf("late %0d", count), error, 2 * count + 1);
            check($sformatf("late %0d saturated", count), error_saturated, count == 8);
            tdc(count, 1'b0);
            tick();
            check($sformatf("early %0d", count), error, -(2 * count + 1));
            check($sformatf("early %0d saturated", count), error_saturated, count == 8);
        end
        therm = 8'b1111_0111;
        tlead = 1'b1;
        tick();
        check("bubble", error, 15);
        tdc(5, 1'b1, 3);
        tick();
        check("coarse ignored inside the line", coarse_active, 0);
        tdc(8, 1'b1, 0);
        tick();
        check("coarse zero", coarse_active, 0);
        tdc(8, 1'b1, 3);
        tick();
        check("coarse valid", coarse_active, 1);
        tdc(8, 1'b0, 31);
        tick();
        check("coarse early", coarse_active, 1);
        check("coarse early reads as saturated fine", error, -17);

        // hold clears the capture register and the count at once
        #(PERIOD / 4) hold = 1'b1;
        #1;
        check("held error", error, -1);
        check("held coarse", coarse_active, 0);
        check("held preset", preset, 1);
        check("held not live", live, 0);
        #(PERIOD / 4) hold = 1'b0;
        #(PERIOD / 2);

        // release with a full-period error registered before hold, in the fast gear with the count
        mantissa = 3'd0;
        exponent = 3'd2;
        tdc(8, 1'b1, 31);
        acquire = 1'b1;
        tick();
        check("registered full period", coarse_active, 1);
        hold = 1'b1;
        preset_fine = 12'd1608;
        preset_ring = 6'b011111;
        #(PERIOD / 4) hold = 1'b0;
        #(PERIOD / 4);
        check("preset edge 1 ahead", preset, 1);
        tick();
        check("edge 1 loads the word", fine_word, 1608);
        check("edge 1 loads the fine code", fine, 100);
        check("edge 1 loads the integrator", integral_word, 1608);
        check("edge 1 loads the rings", ring_en, 6'b011111);
        check("edge 2 not a preset edge", preset, 0);
        check("edge 2 not live", live, 0);
        tick();
        check("edge 2 keeps the word", fine_word, 1608);
        check("edge 2 dithers the held word", fine, 101);
        check("edge 2 keeps the integrator", integral_word, 1608);
        check("edge 3 live", live, 1);
        tick();
        check("edge 3 answers the sample of edge 2", fine_word, 4095);
        acquire = 1'b0;

        // one-edge pipeline and the proportional step, Kp = 1/4 LSB per step: 4.5 steps give 18/16
        tdc(4, 1'b1);
        restart_live(2048, 0, 2);
        check("released word", fine_word, 2048);
        tdc(8, 1'b0);
        tick();
        check("late 4.5 steps, a done edge later", fine_word, 2048 + 18);
        check("early sample registered", error, -17);
        tdc(0, 1'b1);
        tick();
        check("early 8.5 steps on the next edge", fine_word, 2048 - 34 - 1);

        // Kp = 3/2 LSB per step and KI = Kp / 64: 64 edges at 8.5 steps add 12.75 LSB to the integrator
        tdc(8, 1'b1);
        restart_live(2048, 4, 0);
        tick();
        check("proportional 12.75 LSB", fine_word, 2048 + 204 + 3);
        tick(63);
        check("integral 12.75 LSB", integral_word, 2048 + 204);
        check("integral and proportional", fine_word, 2048 + 204 + 204);

        // fast gear after a ring move: 2 Kp, and KI = 2 Kp / 32
        boost = 1'b1;
        tdc(4, 1'b1);
        restart_live(2048, 0, 2);
        tick();
        check("fast proportional", fine_word, 2048 + 36 + 1);
        tick();
        check("fast integral", fine_word, 2048 + 36 + 2);
        boost = 1'b0;

        // acquisition: the fine code inside the line, the count of DCO periods past it
        acquire = 1'b1;
        tdc(4, 1'b1, 1);
        restart_live(2048, 0, 2);
        tick();
        check("acquisition inside the line", fine_word, 2048 + 36 + 1);
        tdc(8, 1'b1, 3);
        restart_live(2048, 0, 2);
        tdc(8, 1'b0, 2);
        tick();
        check("three periods late", fine_word, 2048 + 1536 + 48);
        tick();
        check("two periods early", fine_word, 2048 + 48 - 32 - 1024);
        acquire = 1'b0;
        tdc(8, 1'b1, 3);
        restart_live(2048, 0, 2);
        tick();
        check("tracking ignores the count", fine_word, 2048 + 34);

        // clamps at both ends, and the integrator does not wind up
        tdc(8, 1'b1);
        restart_live(4000, 4, 0);
        tick(100);
        check("top word", fine_word, 4095);
        check("top fine", fine, 255);
        check("top integrator", integral_word, 4095);
        tdc(8, 1'b0);
        tick(2);
        check("leaves the top", fine_word, 4095 - 204 - 3);
        tdc(8, 1'b0);
        restart_live(100, 4, 0);
        tick(100);
        check("bottom word", fine_word, 0);
        check("bottom fine", fine, 0);
        check("bottom integrator", integral_word, 0);
        tdc(8, 1'b1);
        tick(2);
        check("leaves the bottom", fine_word, 204 + 3);

        // ring moves with their shift on one edge, only when live
        tdc(0, 1'b1);
        restart(3000, 0, 7, 6'b000111);
        ring_up = 1'b1;
        shift = -16'sd1904;
        tick(2);
        check("no move on the preset edges", ring_en, 6'b000111);
        check("no shift on the preset edges", fine_word, 3000);
        tick();
        ring_up = 1'b0;
        shift = 16'sd0;
        check("ring up", ring_en, 6'b001111);
        check("shifted word on the same edge", fine_word, 3000 - 1904);
        ring_down = 1'b1;
        shift = 16'sd1904;
        tick();
        ring_down = 1'b0;
        shift = 16'sd0;
        check("ring down", ring_en, 6'b000111);
        check("shifted back", fine_word, 3000);

        // open loop: the word follows open_word and the integrator stays frozen
        tdc(8, 1'b1);
        restart_live(1600, 4, 0);
        open_word = 12'd2000;
        open_loop = 1'b1;
        tick(3);
        check("open word", fine_word, 2000);
        check("frozen integrator", integral_word, 1600);
        open_loop = 1'b0;

        // dither of the open word: 5/16 gives five carries in sixteen, never two in a row
        open_word = 12'(16 * 100 + 5);
        open_loop = 1'b1;
        tick();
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

        open_word = 12'(16 * 77);
        tick();
        sum = 0;
        for (int cycle = 0; cycle < 16; cycle++) begin
            tick();
            sum += fine;
        end
        check("no fraction no dither", sum, 16 * 77);

        open_word = 12'd4095;
        tick(16);
        check("dither saturates", fine, 255);
        open_loop = 1'b0;

        // keep: a wake holds every state through both edges after the release
        tdc(0, 1'b1);
        restart_live(1000, 0, 2, 6'b000111);
        tick(4);
        kept_word = fine_word;
        kept_ring = ring_en;
        hold = 1'b1;
        keep = 1'b1;
        preset_fine = 12'd100;
        preset_ring = 6'b111111;
        tdc(8, 1'b1);
        #(PERIOD / 4);
        check("kept word while held", fine_word, kept_word);
        check("kept rings while held", ring_en, kept_ring);
        hold = 1'b0;
        #(PERIOD / 4);
        tick(2);
        check("kept word", fine_word, kept_word);
        check("kept rings", ring_en, kept_ring);
        keep = 1'b0;
        tick();
        check("live after a kept release", fine_word, 1000 + 34);

        // search presets on every edge
        search = 1'b1;
        preset_fine = 12'd1234;
        tdc(8, 1'b1, 5);
        tick(4);
        check("search word", fine_word, 1234);
        check("search preset", preset, 1);
        check("search not live", live, 0);
        search = 1'b0;
        tick();
        check("live on the first edge after search", fine_word, 1234 + 34);

        // asynchronous reset
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        check("reset shows the preset", fine_word, 1234);
        check("reset unknowns", $isunknown(outputs), 0);
        keep = 1'b1;
        #1;
        check("reset word", fine_word, 2048);
        keep = 1'b0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "loop_core_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
