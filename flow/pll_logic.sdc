current_design pll_logic

# clocks
create_clock -name clk_dig -period 10 [get_ports clk_dig]
create_clock -name clk_done -period 10 [get_ports clk_done]
create_clock -name clk_ref -period 20 [get_ports clk_ref]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The domains meet only through the two-flop synchronisers (sync_bit), Gray-coded counts
# and data that is held still while its flag crosses, so no path between them is timed.
set_clock_groups -name domains -asynchronous -group clk_dig -group clk_done -group clk_ref

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The TDC outputs settle 0.43 ns ahead of the done edge that registers them (tdc bench, schematic,
# slow corner) and hold until the next comparison's strobe, about a period less 1 ns after that edge.
set tdc_inputs [get_ports {therm[*] tlead coarse[*]}]
set_input_delay -clock clk_done -max 9.57 $tdc_inputs
set_input_delay -clock clk_done -min 9.0 $tdc_inputs
set dco_outputs [get_ports {fine[*] ring_en[*] stage_sel[*] lock}]
set_output_delay -clock clk_done -max 2.0 $dco_outputs
set_output_delay -clock clk_done -min 0.0 $dco_outputs

set bus_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_ref -max 4.0 $bus_inputs
set_input_delay -clock clk_ref -min 0.1 $bus_inputs
set ref_outputs [get_ports {reg_rdata[*] ratio[*] hold sleep cal_fail}]
set_output_delay -clock clk_ref -max 4.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs

# rst_n is asserted asynchronously and released through a synchroniser in each domain
set_false_path -from [get_ports rst_n]

# Hold, from the clk_ref domain, clears the done domain's capture register and release count
# asynchronously and blocks the word load. It falls a reference edge and a whole comparison before
# the next done edge, so its release is not timed against done. The register is found from the hold
# port's fan-in, because synthesis renames it.
set hold_register [get_fanin -to [get_ports hold] -startpoints_only -only_cells]
if {[llength $hold_register] != 1} {
    error "pll_logic.sdc: [llength $hold_register] registers drive hold, not one"
}
set_false_path -from $hold_register -to [get_clocks clk_done]
