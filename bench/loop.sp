* whole transistor loop at the operating setting
.include kit.spice
.include params.spice
.include reference.spice
.include logic.spice
.include ../spice/pll.sp
.include ../spice/dco.sp
.include ../spice/tdc.sp
.include ../spice/div.sp

* package: bond wire and resistance ahead of the on-chip vdd, ground return ideal
vsupply vpkg 0 {vdd}
lpkg vpkg vbond 1n
rpkg vbond vdd 0.5
xdecap vdd 0 sg13g2_decap_8 m=3000

* reference pad through 50 ohms
rref refsrc refin 50

* straps: header on, N = 12
xtie_hi ratio_hi vdd 0 sg13g2_tiehi
xtie_lo ratio_lo vdd 0 sg13g2_tielo
xtie_sleep sleep vdd 0 sg13g2_tielo

xpll refin sleep hold ratio_lo ratio_lo ratio_hi ratio_hi
+ stage_sel0 stage_sel1 stage_sel2 ring_en0 ring_en1 ring_en2 ring_en3 ring_en4 ring_en5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ clk_ref clk_dig therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 tlead
+ coarse0 coarse1 coarse2 coarse3 coarse4 clk_done clk_out vdd 0 pll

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

* clock spine input
cspine clk_out 0 100f

* logic in icarus, sampled at mid-supply
ain [clk_ref clk_done therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tlead
+ coarse4 coarse3 coarse2 coarse1 coarse0] [d_clk_ref d_clk_done d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_tlead d_c4 d_c3 d_c2 d_c1 d_c0] pins_in
.model pins_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)

* the fine word outputs stay digital, for the trace
alogic [d_clk_ref d_clk_done d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_tlead d_c4 d_c3 d_c2 d_c1 d_c0]
+ [d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_s2 d_s1 d_s0 d_hold
+ d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] logic

aout [d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_s2 d_s1 d_s0 d_hold]
+ [f7 f6 f5 f4 f3 f2 f1 f0 r5 r4 r3 r2 r1 r0 s2 s1 s0 h] pins_out
.model pins_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* logic output resistance into the code pins
rf7 f7 fine7 1k
rf6 f6 fine6 1k
rf5 f5 fine5 1k
rf4 f4 fine4 1k
rf3 f3 fine3 1k
rf2 f2 fine2 1k
rf1 f1 fine1 1k
rf0 f0 fine0 1k
rr5 r5 ring_en5 1k
rr4 r4 ring_en4 1k
rr3 r3 ring_en3 1k
rr2 r2 ring_en2 1k
rr1 r1 ring_en1 1k
rr0 r0 ring_en0 1k
rs2 s2 stage_sel2 1k
rs1 s1 stage_sel1 1k
rs0 s0 stage_sel0 1k
rh h hold 1k

* The ring has no operating point that Newton finds from a cold guess, so the stage nodes
* start from the held state (n0 high and the chain alternating below it).
.ic v(xpll.xdco.n0)={vdd - 0.01} v(xpll.xdco.n1)=0 v(xpll.xdco.n2)={vdd - 0.01} v(xpll.xdco.n3)=0
+ v(xpll.xdco.n4)={vdd - 0.01} v(xpll.xdco.n5)=0 v(xpll.xdco.n6)={vdd - 0.01} v(xpll.xdco.n7)=0

* the capture latches start at 0, so that no code reaches the logic between the rails
.ic v(xpll.xtdc.xcapture0.m)=0 v(xpll.xtdc.xcapture1.m)=0 v(xpll.xtdc.xcapture2.m)=0 v(xpll.xtdc.xcapture3.m)=0
+ v(xpll.xtdc.xcapture4.m)=0 v(xpll.xtdc.xcapture5.m)=0 v(xpll.xtdc.xcapture6.m)=0 v(xpll.xtdc.xcapture7.m)=0
+ v(xpll.xtdc.xcapture8.m)=0 v(xpll.xtdc.xcapture9.m)=0 v(xpll.xtdc.xcapture10.m)=0 v(xpll.xtdc.xcapture11.m)=0
+ v(xpll.xtdc.xcapture12.m)=0 v(xpll.xtdc.xcapture13.m)=0

* The fine slices' switched nodes float at the operating point. A 1e10 ohm shunt on every node
* gives them a path and cuts the operating point from about 3,400 iterations to about 300,
* while moving the frequency by under 1e-5.

* KLU solved the first 60 ns of this deck 1.5 times faster than the default solver
* (typical corner), with edge times equal to a femtosecond.
.option method=trap rshunt=1e10 klu
.save v(xpll.ref) v(xpll.div) v(xpll.hold_d) v(clk_out) v(vpkg) i(vsupply) v(f0) v(xpll.fine_d0)
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
wrdata loop.txt v(xpll.ref) v(xpll.div) v(xpll.hold_d) v(clk_out) v(vpkg) i(vsupply) v(f0) v(xpll.fine_d0)
rusage all
.endc
.end
