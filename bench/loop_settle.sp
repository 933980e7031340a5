* settling run: behavioural dco and divider with the transistor refbuf, pfd, tdc and retime
.include kit.spice
.include params.spice
.include reference_settle.spice
.include settle.spice
.include ../spice/tdc.sp

* package: bond wire and resistance ahead of the on-chip vdd, ground return ideal
vsupply vpkg 0 {vdd}
lpkg vpkg vbond 1n
rpkg vbond vdd 0.5
xdecap vdd 0 sg13g2_decap_8 m=3000

* reference pad through 50 ohms
rref refsrc refin 50

* analog blocks that stay transistors
xrefbuf refin ref clk_ref vdd 0 refbuf
xdrv_hold hold_d hold vdd 0 sg13g2_buf_2
xpfd ref div hold_d start stop lead vdd 0 pfd
xtdc start stop lead dco_clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 tlead
+ coarse0 coarse1 coarse2 coarse3 coarse4 clk_done vdd 0 tdc
xretime dco_clk div clk_dig vdd 0 retime

* estimated wires between blocks
cw_ref ref 0 15f
cw_dco_clk dco_clk 0 20f
cw_div div 0 10f
cw_hold hold_d 0 30f
cw_start start 0 5f
cw_stop stop 0 10f
cw_lead lead 0 5f

* logic input pins and their routes
cl_clk_ref clk_ref 0 20f
cl_clk_dig clk_dig 0 50f
cl_clk_done clk_done 0 50f
cl_t0 therm0 0 32f
cl_t1 therm1 0 32f
cl_t2 therm2 0 32f
cl_t3 therm3 0 32f
cl_t4 therm4 0 32f
cl_t5 therm5 0 32f
cl_t6 therm6 0 32f
cl_t7 therm7 0 32f
cl_tl tlead 0 32f
cl_c0 coarse0 0 32f
cl_c1 coarse1 0 32f
cl_c2 coarse2 0 32f
cl_c3 coarse3 0 32f
cl_c4 coarse4 0 32f

* logic, dco and divider in icarus, sampled at mid-supply
ain [ref clk_ref clk_done therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tlead
+ coarse4 coarse3 coarse2 coarse1 coarse0] [d_ref d_clk_ref d_clk_done d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_tlead d_c4 d_c3 d_c2 d_c1 d_c0] pins_in
.model pins_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay={adc_delay} fall_delay={adc_delay})

asettle [d_ref d_clk_ref d_clk_done d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_tlead d_c4 d_c3 d_c2 d_c1 d_c0]
+ [d_dco d_div d_hold d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] settle

* the bridge edges are the clock edges that the pfd, tdc and retime see
aout [d_dco d_div d_hold] [dco_clk div h] pins_out
.model pins_out dac_bridge(out_low=0 out_high={vdd} t_rise={dac_edge} t_fall={dac_edge})
rh h hold 1k

* the capture latches start at 0, so that no code reaches the logic between the rails
.ic v(xtdc.xcapture0.m)=0 v(xtdc.xcapture1.m)=0 v(xtdc.xcapture2.m)=0 v(xtdc.xcapture3.m)=0
+ v(xtdc.xcapture4.m)=0 v(xtdc.xcapture5.m)=0 v(xtdc.xcapture6.m)=0 v(xtdc.xcapture7.m)=0
+ v(xtdc.xcapture8.m)=0 v(xtdc.xcapture9.m)=0 v(xtdc.xcapture10.m)=0 v(xtdc.xcapture11.m)=0
+ v(xtdc.xcapture12.m)=0 v(xtdc.xcapture13.m)=0

.option method=trap klu
.save v(ref) v(div) v(hold_d) v(dco_clk) v(clk_dig)
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
wrdata loop_settle.txt v(ref) v(div) v(hold_d) v(dco_clk) v(clk_dig)
rusage all
.endc
.end
