`timescale 1ps/1ps

module band_search #(
    parameter int WINDOW_CYCLES = 64,
    parameter int WINDOW_SETTLE = 3,
    parameter logic [7:0] RING_STEP_GUESS = 8'd116
) (
    input  logic        clk_ref,
    input  logic        clk_dig,
    input  logic        rst_n,
    input  logic        rst_dig_n,
    input  logic        search,
    input  logic        slowest,
    input  logic        begin_search,
    input  logic        step_rings,
    input  logic        step_up,
    input  logic        keep_present,
    input  logic  [2:0] present_rings,
    input  logic  [2:0] present_stage,
    output logic  [2:0] code_rings,
    output logic  [2:0] code_stage,
    output logic [11:0] code_fine,
    output logic        found,
    output logic        failed
);

    localparam logic [7:0] TARGET = 8'(WINDOW_CYCLES);
    localparam logic [6:0] WINDOW_START = 7'(WINDOW_SETTLE);
    localparam logic [6:0] WINDOW_END = 7'(WINDOW_SETTLE + WINDOW_CYCLES);

    logic  [7:0] edge_binary;
    logic  [7:0] edge_gray;
    logic  [7:0] gray_first;
    logic  [7:0] gray_second;
    logic  [7:0] edge_count;

    logic        running;
    logic        interpolating;
    logic        stage_search;
    logic  [6:0] timer;
    logic  [7:0] window_start;
    logic  [7:0] count;
    logic  [2:0] low;
    logic  [2:0] high;
    logic  [7:0] count_low;
    logic  [7:0] count_high;
    logic        reached;
    logic        nearer_high;
    logic        nearer_low;
    logic        fine_down;
    logic  [7:0] remainder;
    logic  [8:0] trial;
    logic  [7:0] delta;
    logic  [5:0] ratio;
    logic  [2:0] ratio_bits;
    logic [13:0] product;
    logic [11:0] offset;

    // Divided-clock edges, crossing to clk_ref in Gray code. The count stops outside the search, and
    // search itself changes only under hold, while clk_dig has no edges, so it needs no synchroniser.
    always_ff @(posedge clk_dig or negedge rst_dig_n) begin
        if (!rst_dig_n) begin
            edge_binary <= '0;
            edge_gray <= '0;
        end else if (search) begin
            edge_binary <= edge_binary + 8'd1;
            edge_gray <= (edge_binary + 8'd1) ^ ((edge_binary + 8'd1) >> 1);
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_first <= '0;
            gray_second <= '0;
        end else begin
            gray_first <= edge_gray;
            gray_second <= gray_first;
        end
    end

    always_comb begin
        logic parity;
        parity = 1'b0;
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            parity = parity ^ gray_second[bit_index];
            edge_count[bit_index] = parity;
        end
    end

    assign count = edge_count - window_start;
    assign reached = count >= TARGET;
    assign nearer_high = low == 3'd0 || count - TARGET <= TARGET - count_low;
    assign nearer_low = count_high - TARGET > TARGET - count;
    // The fine word lies between the two ring counts' mid codes in proportion to their counts, with a
    // guessed ring step. The ratio, at most a half, is taken to 1/64 by restoring division.
    assign trial = {remainder[7:0], 1'b0};
    assign product = {6'd0, RING_STEP_GUESS} * {8'd0, ratio};
    assign offset = 12'((product + 14'd2) >> 2);

    // Counts over 64 reference cycles choose the stage count at six rings from seven stages down, and
    // then a binary search chooses the ring count. The codes change only while the loop is held or open.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            code_rings <= 3'd1;
            code_stage <= 3'b100;
            code_fine <= 12'd2048;
            running <= 1'b0;
            interpolating <= 1'b0;
            stage_search <= 1'b1;
            timer <= '0;
            window_start <= '0;
            low <= '0;
            high <= '0;
            count_low <= '0;
            count_high <= '0;
            fine_down <= 1'b0;
            remainder <= '0;
            delta <= '0;
            ratio <= '0;
            ratio_bits <= '0;
            found <= 1'b0;
            failed <= 1'b0;
        end else begin
            if (running) timer <= timer + 7'd1;
            found <= 1'b0;
            failed <= 1'b0;

            if (slowest) begin
                running <= 1'b0;
                interpolating <= 1'b0;
                code_rings <= 3'd1;
                code_stage <= 3'b100;
            end else if (begin_search) begin
                running <= 1'b1;
                interpolating <= 1'b0;
                stage_search <= 1'b1;
                code_rings <= 3'd6;
                code_stage <= 3'b100;
                code_fine <= 12'd2048;
                timer <= '0;
            end else if (step_rings) begin
                code_stage <= present_stage;
                code_rings <= step_up ? present_rings + 3'd1 : present_rings - 3'd1;
                code_fine <= 12'd2048;
            end else if (keep_present) begin
                code_stage <= present_stage;
                code_rings <= present_rings;
            end else if (interpolating) begin
                if (ratio_bits == 3'd6) begin
                    interpolating <= 1'b0;
                    code_fine <= fine_down ? 12'd2048 - offset : 12'd2048 + offset;
                    found <= 1'b1;
                end else begin
                    ratio_bits <= ratio_bits + 3'd1;
                    if (trial >= {1'b0, delta}) begin
                        remainder <= 8'(trial - {1'b0, delta});
                        ratio <= {ratio[4:0], 1'b1};
                    end else begin
                        remainder <= trial[7:0];
                        ratio <= {ratio[4:0], 1'b0};
                    end
                end
            end else if (running) begin
                if (timer == WINDOW_START) window_start <= edge_count;
                if (timer == WINDOW_END) begin
                    timer <= '0;
                    if (stage_search) begin
                        if (reached) begin
                            stage_search <= 1'b0;
                            low <= 3'd0;
                            high <= 3'd6;
                            count_high <= count;
                            code_rings <= 3'd3;
                        end else if (code_stage != 3'b001) begin
                            code_stage <= {1'b0, code_stage[2:1]};
                        end else begin
                            running <= 1'b0;
                            failed <= 1'b1;
                        end
                    end else begin
                        if (reached) begin
                            high <= code_rings;
                            count_high <= count;
                        end else begin
                            low <= code_rings;
                            count_low <= count;
                        end
                        if (reached ? (code_rings - low > 3'd1) : (high - code_rings > 3'd1)) begin
                            code_rings <= reached ? 3'(({1'b0, low} + {1'b0, code_rings}) >> 1)
                                                  : 3'(({1'b0, code_rings} + {1'b0, high}) >> 1);
                        end else begin
                            running <= 1'b0;
                            interpolating <= 1'b1;
                            ratio_bits <= '0;
                            if (reached) begin
                                fine_down <= nearer_high;
                                code_rings <= nearer_high ? code_rings : low;
                                remainder <= low == 3'd0 ? 8'd0 : (nearer_high ? count - TARGET : TARGET - count_low);
                                delta <= low == 3'd0 ? 8'd1 : count - count_low;
                            end else begin
                                fine_down <= !nearer_low;
                                code_rings <= nearer_low ? code_rings : high;
                                remainder <= nearer_low ? TARGET - count : count_high - TARGET;
                                delta <= count_high - count;
                            end
                        end
                    end
                end
            end
        end
    end

endmodule
