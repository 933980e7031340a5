* dco held at static points of its cycle, device noise current into each stage node
.include kit.spice
.include params.spice
.include points.spice
.include ../spice/dco.sp

vsupply vdd 0 {vdd}

* header on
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

* Released and running, with hold and ref low. With ref high the start gate's precharged node
* floats and the operating point would find the gate stopped, so ref is held low and the
* gate's latch is started in the run state below.
vhold hold_d 0 0
vref ref 0 0

xdco sel_d0 sel_d1 sel_d2 ring_d0 ring_d1 ring_d2 ring_d3 ring_d4 ring_d5
+ fine_d0 fine_d1 fine_d2 fine_d3 fine_d4 fine_d5 fine_d6 fine_d7
+ ref hold_d dco_clk vdco_ring 0 dco
cload dco_clk 0 25f

* Every stage node is held at its voltage from the free transient, so each device sits at
* the bias of that point of the cycle. The noise current of the devices on a node then
* flows into its holding source, and a 1 V/A sense turns it into an output voltage.
* n0 is left free: the mux ties it to the selected feedback node, and holding both would
* count the mux's own channel noise twice, once on each side.
vstage1 xdco.n1 0 dc {stage1} ac 0
vstage2 xdco.n2 0 dc {stage2} ac 0
vstage3 xdco.n3 0 dc {stage3} ac 0
vstage4 xdco.n4 0 dc {stage4} ac 0
vstage5 xdco.n5 0 dc {stage5} ac 0
vstage6 xdco.n6 0 dc {stage6} ac 0
vstage7 xdco.n7 0 dc {stage7} ac 0
hsense1 sense1 0 vstage1 1
hsense2 sense2 0 vstage2 1
hsense3 sense3 0 vstage3 1
hsense4 sense4 0 vstage4 1
hsense5 sense5 0 vstage5 1
hsense6 sense6 0 vstage6 1
hsense7 sense7 0 vstage7 1

.nodeset v(xdco.xgate.run)={vdd} v(xdco.xgate.stopped)=0

* KLU is left out, because it breaks .noise.
.option rshunt=1e10
.end
