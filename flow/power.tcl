source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# In lock clk_dig is the divided clock and done follows each comparison, so every domain runs at the reference rate.
create_clock -name clk_dig -period 20 [get_ports clk_dig]
create_clock -name clk_done -period 20 [get_ports clk_done]
create_clock -name clk_ref -period 20 [get_ports clk_ref]
set_propagated_clock [all_clocks]

# activity of a logic bench run in lock
read_vcd -scope pll_tb/dut $::env(LOGIC_VCD)

# Synthesis flattens the hierarchy and renames the nets inside it, so the VCD reaches only the ports,
# and the activity of the rest is propagated from them.
report_activity_annotation > $::env(REPORTS_DIR)/logic_activity.rpt
report_activity_annotation

report_power -digits 6 > $::env(REPORTS_DIR)/logic_power.rpt
report_power -digits 6
