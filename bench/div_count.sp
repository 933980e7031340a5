* divider and retime flop on a dco_clk stimulus
.include kit.spice
.include params.spice
.include stimulus.spice
.include ../spice/div.sp

* supplies, one for each block under test
vsupply vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vretime vdd_retime 0 {vdd}

* dco_clk through the tap's source impedance, with the net's other loads
rclk clock_source dco_clk 50
cw_dco_clk dco_clk 0 20f
ctdc dco_clk 0 3f
xoutbuf dco_clk clk_out vdd 0 outbuf
cspine clk_out 0 100f

* ref, hold and the ratio straps
rref ref_source ref 50
cw_ref ref 0 15f
rhold hold_source hold 50
cw_hold hold 0 30f
vratio0 ratio0_source 0 {ratio0 * vdd}
vratio1 ratio1_source 0 {ratio1 * vdd}
vratio2 ratio2_source 0 {ratio2 * vdd}
vratio3 ratio3_source 0 {ratio3 * vdd}
rratio0 ratio0_source ratio0 1k
rratio1 ratio1_source ratio1 1k
rratio2 ratio2_source ratio2 1k
rratio3 ratio3_source ratio3 1k

xdiv dco_clk ref hold ratio0 ratio1 ratio2 ratio3 div vdd_div 0 div

* pfd clock input and route
cpfd div 0 5f
cw_div div 0 10f

xretime dco_clk div clk_dig vdd_retime 0 retime

* logic clock root
cw_clk_dig clk_dig 0 50f
xroot root clk_dig vdd 0 sg13g2_buf_4
croot root 0 20f

.option method=trap
.save v(dco_clk) v(div) v(clk_dig) v(hold) v(xdiv.xclock.x) i(vdiv) i(vretime)
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
wrdata div_count.txt v(dco_clk) v(div) v(clk_dig) v(hold) v(xdiv.xclock.x) i(vdiv) i(vretime)
.endc
.end
