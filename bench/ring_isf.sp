* dco at static codes with charge kicks on stage node n2
.include kit.spice
.include params.spice
.include kicks.spice
.include ../spice/dco.sp

vsupply vdd 0 {vdd}

* header on for the whole run, its current sensed at the dco pin
xtie_sleep sleep vdd 0 sg13g2_tielo
xheader sleep vdd vdco 0 header
vdco_sense vdco vdco_ring 0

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

* hold falls, and the reference edge at {release} starts the ring
vhold hold_src 0 pwl(0 {vdd} {hold_fall} {vdd} {hold_fall + edge} 0)
rhold hold_src hold_d 1k
cw_hold hold_d 0 30f
vref ref_src 0 pwl(0 0 {release - edge / 2} 0 {release + edge / 2} {vdd})
rref ref_src ref 50
cw_ref ref 0 15f

xdco sel_d0 sel_d1 sel_d2 ring_d0 ring_d1 ring_d2 ring_d3 ring_d4 ring_d5
+ fine_d0 fine_d1 fine_d2 fine_d3 fine_d4 fine_d5 fine_d6 fine_d7
+ ref hold_d dco_clk vdco_ring 0 dco

* 25 fF stands in for the divider, retime flop, tdc counter and output buffer inputs with wire,
* as on the DCO bench, which keeps the run to the DCO's own devices
cload dco_clk 0 25f

* charge kicks, kick_gain amperes per volt of the kick waveform (0 for the free run)
gkick 0 xdco.n2 kick 0 {kick_gain}

.ic v(xdco.n0)={vdd - 0.01} v(xdco.n1)=0 v(xdco.n2)={vdd - 0.01} v(xdco.n3)=0
+ v(xdco.n4)={vdd - 0.01} v(xdco.n5)=0 v(xdco.n6)={vdd - 0.01} v(xdco.n7)=0

* The fine slices' switched nodes float at the operating point, so every node gets a 1e10 ohm
* shunt as in the operating-point fit.
.option method=trap rshunt=1e10
.save v(xdco.n0) v(xdco.n1) v(xdco.n2) v(xdco.n3) v(xdco.n4) v(xdco.n5) v(xdco.n6) v(xdco.n7)
+ v(vdco_ring) i(vdco_sense) v(kick)
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
run
wrdata ring_isf.txt v(xdco.n0) v(xdco.n1) v(xdco.n2) v(xdco.n3) v(xdco.n4) v(xdco.n5) v(xdco.n6) v(xdco.n7) v(vdco_ring) i(vdco_sense) v(kick)
.endc
.end
