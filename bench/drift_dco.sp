* dco at static codes, with its header and clock loads, run long after release
.include kit.spice
.include params.spice
.include ../spice/dco.sp
.include ../spice/div.sp

* nodes held by the run, empty for the plain run
.include drift_force.spice

vsupply vdd 0 {vdd}

* header on for the whole run
xtie_sleep sleep vdd 0 sg13g2_tielo
xheader sleep vdd vdco 0 header

* static codes at the dco pins, through the drivers' output resistance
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
rsel0 sel_src0 sel_d0 1k
rsel1 sel_src1 sel_d1 1k
rsel2 sel_src2 sel_d2 1k
rring0 ring_src0 ring_d0 1k
rring1 ring_src1 ring_d1 1k
rring2 ring_src2 ring_d2 1k
rring3 ring_src3 ring_d3 1k
rring4 ring_src4 ring_d4 1k
rring5 ring_src5 ring_d5 1k
rfine0 fine_src0 fine_d0 1k
rfine1 fine_src1 fine_d1 1k
rfine2 fine_src2 fine_d2 1k
rfine3 fine_src3 fine_d3 1k
rfine4 fine_src4 fine_d4 1k
rfine5 fine_src5 fine_d5 1k
rfine6 fine_src6 fine_d6 1k
rfine7 fine_src7 fine_d7 1k

* hold falls at {hold_fall}, and the reference edge at {release} starts the ring
vhold hold_src 0 pwl(0 {vdd} {hold_fall} {vdd} {hold_fall + edge} 0)
rhold hold_src hold_d 1k
cw_hold hold_d 0 30f
vref ref_src 0 pwl(0 0 {release - edge / 2} 0 {release + edge / 2} {vdd})
rref ref_src ref 50
cw_ref ref 0 15f

xdco sel_d0 sel_d1 sel_d2 ring_d0 ring_d1 ring_d2 ring_d3 ring_d4 ring_d5
+ fine_d0 fine_d1 fine_d2 fine_d3 fine_d4 fine_d5 fine_d6 fine_d7
+ ref hold_d dco_clk vdco 0 dco

* clock loads: output buffer into the spine, divider, retime flop and the tdc
cw_dco_clk dco_clk 0 20f
xoutbuf dco_clk clk_out vdd 0 outbuf
cspine clk_out 0 100f
xtie_hi ratio_hi vdd 0 sg13g2_tiehi
xtie_lo ratio_lo vdd 0 sg13g2_tielo
xdiv dco_clk ref hold_d ratio_lo ratio_lo ratio_hi ratio_hi div vdd 0 div
cw_div div 0 10f
xretime dco_clk div clk_dig vdd 0 retime
cl_clk_dig clk_dig 0 50f
* the tdc's count input is one small inverter, so its gate stands in for the whole tdc
ctdc dco_clk 0 2f

* The ring has no operating point that Newton finds from a cold guess, so the stage nodes
* start from the held state (n0 high and the chain alternating below it).
.ic v(xdco.n0)={vdd - 0.01} v(xdco.n1)=0 v(xdco.n2)={vdd - 0.01} v(xdco.n3)=0
+ v(xdco.n4)={vdd - 0.01} v(xdco.n5)=0 v(xdco.n6)={vdd - 0.01} v(xdco.n7)=0

* The fine slices' switched nodes float at the operating point. A 1e10 ohm shunt on every node
* gives them a path and cuts the operating point from about 3,400 iterations to about 300,
* while moving the frequency by under 1e-5.

* KLU, as in the loop deck, where it was 1.5 times faster than the default solver with
* edge times equal to a femtosecond. It was not timed on this deck alone.
.option method=trap rshunt=1e10 klu
.save v(dco_clk) v(vdco) v(xdco.bias_n) v(xdco.bias_p) v(xdco.xbias.mirror_p) v(xdco.xbias.mirror_n)
+ v(xdco.xbias.sink3) v(xdco.xbias.source3) v(xdco.xfine1.up) v(xdco.xfine1.down)
+ v(xdco.xfine1.sink0) v(xdco.xfine1.source0) v(xdco.xfine1.sink2) v(xdco.xfine1.source2)
+ v(xdco.xring4.up1) v(xdco.xring4.down1) v(xdco.fine_true0) v(xdco.fine_bar0) v(xheader.gate) i(vsupply)
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
wrdata drift_dco.txt v(dco_clk) v(vdco) v(xdco.bias_n) v(xdco.bias_p) v(xdco.xbias.mirror_p) v(xdco.xbias.mirror_n) v(xdco.xbias.sink3) v(xdco.xbias.source3) v(xdco.xfine1.up) v(xdco.xfine1.down) v(xdco.xfine1.sink0) v(xdco.xfine1.source0) v(xdco.xfine1.sink2) v(xdco.xfine1.source2) v(xdco.xring4.up1) v(xdco.xring4.down1) v(xdco.fine_true0) v(xdco.fine_bar0) v(xheader.gate) i(vsupply)
.endc
.end
