`timescale 1ps/1fs

package model_params;

    real ref_mhz = 50.0;
    int  ratio = 12;
    real step_ps = 30.0;
    real div_delay_ps = 150.0;
    real start_delay_ps = 200.0;
    real retime_delay_ps = 60.0;
    real tdc_settle_ps = 2500.0;
    real update_delay_ps = 2000.0;
    real drift_pct_per_c = 0.0;
    real temp_offset_c = 0.0;
    real dco_f0_mhz[3][6];
    real dco_kd_mhz[3][6];
    bit  dco_known[3][6];

    function automatic int stage_index(input int stages);
        case (stages)
            3: return 0;
            5: return 1;
            7: return 2;
            default: return -1;
        endcase
    endfunction

    task automatic read_params(input string path);
        int file;
        int count;
        int stages;
        int rings;
        real value;
        real slope;
        string line;
        string key;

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
            else if (key != "operating_stages" && key != "operating_rings" && key != "target_mhz")
                $fatal(1, "model_params: unknown key %s in %s", key, path);
        end
        $fclose(file);
        if (ref_mhz <= 0.0 || step_ps <= 0.0 || ratio < 2 || div_delay_ps < 0.0 || start_delay_ps < 0.0)
            $fatal(1, "model_params: out of range in %s", path);
    endtask

    // frequency in MHz of a line fitted per stage count and ring count
    function automatic real dco_mhz(input logic [2:0] stage_sel, input logic [5:0] ring_en, input logic [7:0] fine);
        int stages;
        int rings;

        if ($isunknown(stage_sel) || $isunknown(ring_en) || $isunknown(fine))
            $fatal(1, "dco_mhz: unknown code stage_sel=%b ring_en=%b fine=%b", stage_sel, ring_en, fine);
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
        return (dco_f0_mhz[stage_index(stages)][rings - 1] + dco_kd_mhz[stage_index(stages)][rings - 1] * real'(fine))
               * (1.0 + drift_pct_per_c / 100.0 * temp_offset_c);
    endfunction

endpackage
