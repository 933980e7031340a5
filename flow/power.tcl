source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# In lock clk_dig is the divided clock and done follows each comparison, so every domain runs at the reference rate.
create_clock -name clk_dig -period 20 [get_ports clk_dig]
create_clock -name clk_done -period 20 [get_ports clk_done]
create_clock -name clk_ref -period 20 [get_ports clk_ref]
set_propagated_clock [all_clocks]

# TDC code and bus activity in lock
set_power_activity -input -activity 0.2
set_power_activity -input_ports [get_ports {reg_write reg_addr[*] reg_wdata[*] rst_n}] -activity 0

report_power -digits 6 > $::env(REPORTS_DIR)/logic_power.rpt
report_power -digits 6
