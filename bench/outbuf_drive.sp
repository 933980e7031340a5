* output buffer into the clock spine at 600 MHz
.include kit.spice
.include params.spice

voutbuf vdd_outbuf 0 {vdd}

* dco_clk at 50% duty through the tap's source impedance
vclk clock_source 0 pulse(0 {vdd} 1n {edge} {edge} {period / 2 - edge} {period})
rclk clock_source dco_clk 50
cw_dco_clk dco_clk 0 20f

xoutbuf dco_clk clk_out vdd_outbuf 0 outbuf

* clock spine input
cspine clk_out 0 100f

.option method=trap
.save v(dco_clk) v(clk_out) i(voutbuf)
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
wrdata outbuf_drive.txt v(dco_clk) v(clk_out) i(voutbuf)
.endc
.end
