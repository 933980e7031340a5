`timescale 1ps/1fs

package model_params;

    real ref_mhz = 50.0;
    int  ratio = 12;
    real step_ps = 30.0;
    real div_delay_ps = 150.0;
    real start_delay_ps = 200.0;
    real retime_delay_ps = 60.0;
    real tdc_settle_ps = 1000.0;
    real update_delay_ps = 2000.0;
    real drift_pct_per_c = 0.0;
    real startup_pct = 0.0;
    real startup_ns = 0.0;
    real temp_offset_c = 0.0;
    real dco_f0_mhz[3][6];
    real dco_kd_mhz[3][6];
    bit  dco_known[3][6];

    // measured fine-code curve of a setting, optional
    localparam int CURVE_POINTS = 16;
    real curve_code[3][6][CURVE_POINTS];
    real curve_mhz[3][6][CURVE_POINTS];
    int  curve_count[3][6];

    function automatic int stage_index(input int stages);
        case (stages)
            3: return 0;
            5: return 1;
            7: return 2;
            default: return -1;
        endcase
    endfunction

    // a measured point in code order; a repeated code stops the run
    task automatic add_point(input int stage, input int ring, input real code, input real mhz, input string path);
        int count;

        count = curve_count[stage][ring];
        if (count == CURVE_POINTS)
            $fatal(1, "model_params: over %0d curve points for one setting in %s", CURVE_POINTS, path);
        while (count > 0 && curve_code[stage][ring][count - 1] > code) begin
            curve_code[stage][ring][count] = curve_code[stage][ring][count - 1];
            curve_mhz[stage][ring][count] = curve_mhz[stage][ring][count - 1];
            count--;
        end
        if (count > 0 && curve_code[stage][ring][count - 1] == code)
            $fatal(1, "model_params: code %0d twice in one curve in %s", int'(code), path);
        curve_code[stage][ring][count] = code;
        curve_mhz[stage][ring][count] = mhz;
        curve_count[stage][ring]++;
    endtask

    task automatic read_params(input string path);
        int file;
        int count;
        int stages;
        int rings;
        real value;
        real slope;
        real code;
        string line;
        string key;
        string rest;
        int startup_keys;

        startup_keys = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_params: cannot open %s", path);
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#") continue;
            if (key == "dco") begin
                count = $sscanf(line, "%s %d %d %f %f", key, stages, rings, value, slope);
                if (count != 5 || stage_index(stages) < 0 || rings < 1 || rings > 6 || value <= 0.0 || slope <= 0.0)
                    $fatal(1, "model_params: bad dco line in %s: %s", path, line);
                dco_f0_mhz[stage_index(stages)][rings - 1] = value;
                dco_kd_mhz[stage_index(stages)][rings - 1] = slope;
                dco_known[stage_index(stages)][rings - 1] = 1'b1;
                continue;
            end
            if (key == "curve") begin
                count = $sscanf(line, "%s %d %d %f %f %s", key, stages, rings, code, value, rest);
                if (count != 5 || stage_index(stages) < 0 || rings < 1 || rings > 6 || code < 0.0 || code > 255.0
                    || code != $floor(code) || value <= 0.0)
                    $fatal(1, "model_params: bad curve line in %s: %s", path, line);
                add_point(stage_index(stages), rings - 1, code, value, path);
                continue;
            end
            if ($sscanf(line, "%s %f", key, value) != 2) $fatal(1, "model_params: no value in %s: %s", path, line);
            // Icarus 13 cannot take a string as a case expression
            if (key == "ref_mhz") ref_mhz = value;
            else if (key == "ratio") ratio = int'(value);
            else if (key == "step_ps") step_ps = value;
            else if (key == "div_delay_ps") div_delay_ps = value;
            else if (key == "start_delay_ps") start_delay_ps = value;
            else if (key == "retime_delay_ps") retime_delay_ps = value;
            else if (key == "tdc_settle_ps") tdc_settle_ps = value;
            else if (key == "update_delay_ps") update_delay_ps = value;
            else if (key == "drift_pct_per_c") drift_pct_per_c = value;
            else if (key == "startup_pct") begin
                startup_pct = value;
                startup_keys++;
            end else if (key == "startup_ns") begin
                startup_ns = value;
                startup_keys++;
            end else if (key != "operating_stages" && key != "operating_rings" && key != "target_mhz")
                $fatal(1, "model_params: unknown key %s in %s", key, path);
        end
        $fclose(file);
        if (ref_mhz <= 0.0 || step_ps <= 0.0 || ratio < 2 || div_delay_ps < 0.0 || start_delay_ps < 0.0)
            $fatal(1, "model_params: out of range in %s", path);
        if ((startup_keys != 0 && startup_keys != 2) || startup_pct <= -50.0 || startup_pct >= 50.0
            || (startup_keys == 2 && startup_ns <= 0.0))
            $fatal(1, "model_params: start-up drift of %f %% over %f ns in %s", startup_pct, startup_ns, path);

        // a curve needs two points and its setting's line for the slope beyond its ends
        for (int stage = 0; stage < 3; stage++)
            for (int ring = 0; ring < 6; ring++)
                if (curve_count[stage][ring] == 1 || (curve_count[stage][ring] != 0 && !dco_known[stage][ring]))
                    $fatal(1, "model_params: curve of %0d stages, %0d rings needs two points and a dco line in %s",
                           2 * stage + 3, ring + 1, path);
    endtask

    // stage and ring index of a code pair, stage * 6 + ring
    function automatic int setting_index(input logic [2:0] stage_sel, input logic [5:0] ring_en);
        int stages;
        int rings;

        if ($isunknown(stage_sel) || $isunknown(ring_en))
            $fatal(1, "dco_mhz: unknown code stage_sel=%b ring_en=%b", stage_sel, ring_en);
        case (stage_sel)
            3'b001: stages = 3;
            3'b010: stages = 5;
            3'b100: stages = 7;
            default: $fatal(1, "dco_mhz: stage_sel %b is not one-hot", stage_sel);
        endcase
        rings = $countones(ring_en);
        if (rings == 0 || ring_en != 6'((7'd1 << rings) - 7'd1))
            $fatal(1, "dco_mhz: ring_en %b is not a thermometer code", ring_en);
        if (!dco_known[stage_index(stages)][rings - 1])
            $fatal(1, "dco_mhz: no fitted line for %0d stages and %0d rings", stages, rings);
        return stage_index(stages) * 6 + rings - 1;
    endfunction

    // settled frequency in MHz at a fine code
    // Between measured points the curve is interpolated linearly, beyond its end points it goes on
    // with the slope of the line, and a setting without a curve follows its line.
    function automatic real fine_mhz(input int stage, input int ring, input real code);
        int last;

        last = curve_count[stage][ring] - 1;
        if (last < 1) return dco_f0_mhz[stage][ring] + dco_kd_mhz[stage][ring] * code;
        if (code <= curve_code[stage][ring][0])
            return curve_mhz[stage][ring][0] + dco_kd_mhz[stage][ring] * (code - curve_code[stage][ring][0]);
        if (code >= curve_code[stage][ring][last])
            return curve_mhz[stage][ring][last] + dco_kd_mhz[stage][ring] * (code - curve_code[stage][ring][last]);
        for (int point = 1; point <= last; point++)
            if (code <= curve_code[stage][ring][point])
                return curve_mhz[stage][ring][point - 1]
                       + (curve_mhz[stage][ring][point] - curve_mhz[stage][ring][point - 1])
                       * (code - curve_code[stage][ring][point - 1])
                       / (curve_code[stage][ring][point] - curve_code[stage][ring][point - 1]);
        return curve_mhz[stage][ring][last];
    endfunction

    // settled frequency in MHz at the codes and the temperature offset
    function automatic real dco_mhz(input logic [2:0] stage_sel, input logic [5:0] ring_en, input logic [7:0] fine);
        int index;

        if ($isunknown(fine)) $fatal(1, "dco_mhz: unknown code fine=%b", fine);
        index = setting_index(stage_sel, ring_en);
        return fine_mhz(index / 6, index % 6, real'(fine)) * (1.0 + drift_pct_per_c / 100.0 * temp_offset_c);
    endfunction

endpackage
