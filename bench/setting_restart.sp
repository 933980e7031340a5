* whole analog top at static codes, released from hold
.include kit.spice
.include params.spice
.include reference.spice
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

* static codes through the logic's output resistance
vsel0 sel_src0 0 {sel0 * vdd}
vsel1 sel_src1 0 {sel1 * vdd}
vsel2 sel_src2 0 {sel2 * vdd}
vring0 ring_src0 0 {ring0 * vdd}
vring1 ring_src1 0 {ring1 * vdd}
vring2 ring_src2 0 {ring2 * vdd}
vring3 ring_src3 0 {ring3 * vdd}
vring4 ring_src4 0 {ring4 * vdd}
vring5 ring_src5 0 {ring5 * vdd}
vfine0 fine_src0 0 {fine0 * vdd}
vfine1 fine_src1 0 {fine1 * vdd}
vfine2 fine_src2 0 {fine2 * vdd}
vfine3 fine_src3 0 {fine3 * vdd}
vfine4 fine_src4 0 {fine4 * vdd}
vfine5 fine_src5 0 {fine5 * vdd}
vfine6 fine_src6 0 {fine6 * vdd}
vfine7 fine_src7 0 {fine7 * vdd}
rsel0 sel_src0 stage_sel0 1k
rsel1 sel_src1 stage_sel1 1k
rsel2 sel_src2 stage_sel2 1k
rring0 ring_src0 ring_en0 1k
rring1 ring_src1 ring_en1 1k
rring2 ring_src2 ring_en2 1k
rring3 ring_src3 ring_en3 1k
rring4 ring_src4 ring_en4 1k
rring5 ring_src5 ring_en5 1k
rfine0 fine_src0 fine0 1k
rfine1 fine_src1 fine1 1k
rfine2 fine_src2 fine2 1k
rfine3 fine_src3 fine3 1k
rfine4 fine_src4 fine4 1k
rfine5 fine_src5 fine5 1k
rfine6 fine_src6 fine6 1k
rfine7 fine_src7 fine7 1k

* hold falls at {hold_fall}, between reference edges
vhold hold_src 0 pwl(0 {vdd} {hold_fall} {vdd} {hold_fall + edge} 0)
rhold hold_src hold 1k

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

* KLU, as in the loop deck, where it was 1.5 times faster than the default solver with
* edge times equal to a femtosecond. It was not timed on this deck alone.
.option method=trap rshunt=1e10 klu
.save v(xpll.ref) v(xpll.div) v(xpll.dco_clk) v(clk_dig) v(xpll.hold_d) v(xpll.start) v(xpll.stop)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(tlead)
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
wrdata setting_restart.txt v(xpll.ref) v(xpll.div) v(xpll.dco_clk) v(clk_dig) v(xpll.hold_d) v(xpll.start)
+ v(xpll.stop) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(tlead)
.endc
.end
