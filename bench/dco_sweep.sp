* dco at one stage and ring count, fine codes applied in turn
.include kit.spice
.include params.spice
.include ../spice/dco.sp
.include ../spice/div.sp

.func fine_bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
.func fine_level(code, weight) {vdd * fine_bit(code, weight)}

* package: bond wire and resistance ahead of the on-chip vdd, as in the loop deck
vsupply vpkg 0 {vdd}
lpkg vpkg vbond 1n
rpkg vbond vdd 0.5
xdecap vdd 0 sg13g2_decap_8 m=3000

* header awake, with a zero-volt probe for the dco's own current
xtie_sleep sleep vdd 0 sg13g2_tielo
vheader vdd vdd_header 0
xheader sleep vdd_header vdco 0 header

* static codes through kit buffers, as the loop drives them
vsel0 sel_in0 0 {vdd * (stages == 3)}
vsel1 sel_in1 0 {vdd * (stages == 5)}
vsel2 sel_in2 0 {vdd * (stages == 7)}
vring0 ring_in0 0 {vdd * (rings >= 1)}
vring1 ring_in1 0 {vdd * (rings >= 2)}
vring2 ring_in2 0 {vdd * (rings >= 3)}
vring3 ring_in3 0 {vdd * (rings >= 4)}
vring4 ring_in4 0 {vdd * (rings >= 5)}
vring5 ring_in5 0 {vdd * (rings >= 6)}
xdrive_sel0 stage_sel0 sel_in0 vdd 0 sg13g2_buf_1
xdrive_sel1 stage_sel1 sel_in1 vdd 0 sg13g2_buf_1
xdrive_sel2 stage_sel2 sel_in2 vdd 0 sg13g2_buf_1
xdrive_ring0 ring_en0 ring_in0 vdd 0 sg13g2_buf_1
xdrive_ring1 ring_en1 ring_in1 vdd 0 sg13g2_buf_1
xdrive_ring2 ring_en2 ring_in2 vdd 0 sg13g2_buf_1
xdrive_ring3 ring_en3 ring_in3 vdd 0 sg13g2_buf_1
xdrive_ring4 ring_en4 ring_in4 vdd 0 sg13g2_buf_1
xdrive_ring5 ring_en5 ring_in5 vdd 0 sg13g2_buf_1

* fine word, code1 from the start and code2 to code7 from start2 to start7
.param edge=50p
vfine0 fine_in0 0 pwl(0 {fine_level(code1, 1)} {start2} {fine_level(code1, 1)} {start2 + edge} {fine_level(code2, 1)}
+ {start3} {fine_level(code2, 1)} {start3 + edge} {fine_level(code3, 1)} {start4} {fine_level(code3, 1)} {start4 + edge} {fine_level(code4, 1)}
+ {start5} {fine_level(code4, 1)} {start5 + edge} {fine_level(code5, 1)} {start6} {fine_level(code5, 1)} {start6 + edge} {fine_level(code6, 1)}
+ {start7} {fine_level(code6, 1)} {start7 + edge} {fine_level(code7, 1)})
vfine1 fine_in1 0 pwl(0 {fine_level(code1, 2)} {start2} {fine_level(code1, 2)} {start2 + edge} {fine_level(code2, 2)}
+ {start3} {fine_level(code2, 2)} {start3 + edge} {fine_level(code3, 2)} {start4} {fine_level(code3, 2)} {start4 + edge} {fine_level(code4, 2)}
+ {start5} {fine_level(code4, 2)} {start5 + edge} {fine_level(code5, 2)} {start6} {fine_level(code5, 2)} {start6 + edge} {fine_level(code6, 2)}
+ {start7} {fine_level(code6, 2)} {start7 + edge} {fine_level(code7, 2)})
vfine2 fine_in2 0 pwl(0 {fine_level(code1, 4)} {start2} {fine_level(code1, 4)} {start2 + edge} {fine_level(code2, 4)}
+ {start3} {fine_level(code2, 4)} {start3 + edge} {fine_level(code3, 4)} {start4} {fine_level(code3, 4)} {start4 + edge} {fine_level(code4, 4)}
+ {start5} {fine_level(code4, 4)} {start5 + edge} {fine_level(code5, 4)} {start6} {fine_level(code5, 4)} {start6 + edge} {fine_level(code6, 4)}
+ {start7} {fine_level(code6, 4)} {start7 + edge} {fine_level(code7, 4)})
vfine3 fine_in3 0 pwl(0 {fine_level(code1, 8)} {start2} {fine_level(code1, 8)} {start2 + edge} {fine_level(code2, 8)}
+ {start3} {fine_level(code2, 8)} {start3 + edge} {fine_level(code3, 8)} {start4} {fine_level(code3, 8)} {start4 + edge} {fine_level(code4, 8)}
+ {start5} {fine_level(code4, 8)} {start5 + edge} {fine_level(code5, 8)} {start6} {fine_level(code5, 8)} {start6 + edge} {fine_level(code6, 8)}
+ {start7} {fine_level(code6, 8)} {start7 + edge} {fine_level(code7, 8)})
vfine4 fine_in4 0 pwl(0 {fine_level(code1, 16)} {start2} {fine_level(code1, 16)} {start2 + edge} {fine_level(code2, 16)}
+ {start3} {fine_level(code2, 16)} {start3 + edge} {fine_level(code3, 16)} {start4} {fine_level(code3, 16)} {start4 + edge} {fine_level(code4, 16)}
+ {start5} {fine_level(code4, 16)} {start5 + edge} {fine_level(code5, 16)} {start6} {fine_level(code5, 16)} {start6 + edge} {fine_level(code6, 16)}
+ {start7} {fine_level(code6, 16)} {start7 + edge} {fine_level(code7, 16)})
vfine5 fine_in5 0 pwl(0 {fine_level(code1, 32)} {start2} {fine_level(code1, 32)} {start2 + edge} {fine_level(code2, 32)}
+ {start3} {fine_level(code2, 32)} {start3 + edge} {fine_level(code3, 32)} {start4} {fine_level(code3, 32)} {start4 + edge} {fine_level(code4, 32)}
+ {start5} {fine_level(code4, 32)} {start5 + edge} {fine_level(code5, 32)} {start6} {fine_level(code5, 32)} {start6 + edge} {fine_level(code6, 32)}
+ {start7} {fine_level(code6, 32)} {start7 + edge} {fine_level(code7, 32)})
vfine6 fine_in6 0 pwl(0 {fine_level(code1, 64)} {start2} {fine_level(code1, 64)} {start2 + edge} {fine_level(code2, 64)}
+ {start3} {fine_level(code2, 64)} {start3 + edge} {fine_level(code3, 64)} {start4} {fine_level(code3, 64)} {start4 + edge} {fine_level(code4, 64)}
+ {start5} {fine_level(code4, 64)} {start5 + edge} {fine_level(code5, 64)} {start6} {fine_level(code5, 64)} {start6 + edge} {fine_level(code6, 64)}
+ {start7} {fine_level(code6, 64)} {start7 + edge} {fine_level(code7, 64)})
vfine7 fine_in7 0 pwl(0 {fine_level(code1, 128)} {start2} {fine_level(code1, 128)} {start2 + edge} {fine_level(code2, 128)}
+ {start3} {fine_level(code2, 128)} {start3 + edge} {fine_level(code3, 128)} {start4} {fine_level(code3, 128)} {start4 + edge} {fine_level(code4, 128)}
+ {start5} {fine_level(code4, 128)} {start5 + edge} {fine_level(code5, 128)} {start6} {fine_level(code5, 128)} {start6 + edge} {fine_level(code6, 128)}
+ {start7} {fine_level(code6, 128)} {start7 + edge} {fine_level(code7, 128)})
xdrive_fine0 fine0 fine_in0 vdd 0 sg13g2_buf_1
xdrive_fine1 fine1 fine_in1 vdd 0 sg13g2_buf_1
xdrive_fine2 fine2 fine_in2 vdd 0 sg13g2_buf_1
xdrive_fine3 fine3 fine_in3 vdd 0 sg13g2_buf_1
xdrive_fine4 fine4 fine_in4 vdd 0 sg13g2_buf_1
xdrive_fine5 fine5 fine_in5 vdd 0 sg13g2_buf_1
xdrive_fine6 fine6 fine_in6 vdd 0 sg13g2_buf_1
xdrive_fine7 fine7 fine_in7 vdd 0 sg13g2_buf_1

* hold falls, the next rising reference edge starts the ring, and hold rises again to stop it
vhold hold_in 0 pwl(0 {vdd} {hold_fall} {vdd} {hold_fall + edge} 0 {hold_rise} 0 {hold_rise + edge} {vdd})
xdrive_hold hold hold_in vdd 0 sg13g2_buf_2
cw_hold hold 0 30f

* reference pad through 50 ohms and the reference buffer
.param ref_edge=100p
vref refsrc 0 pulse(0 {vdd} {ref_first - ref_edge / 2} {ref_edge} {ref_edge} {ref_period / 2 - ref_edge} {ref_period})
rref refsrc refin 50
xrefbuf refin ref clk_ref vdd 0 refbuf
cw_ref ref 0 15f
cl_clk_ref clk_ref 0 20f

xdco stage_sel0 stage_sel1 stage_sel2 ring_en0 ring_en1 ring_en2 ring_en3 ring_en4 ring_en5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ref hold dco_clk vdco 0 dco

* next stages on dco_clk: divider at N = 12, retime flop, tdc count gate and output buffer
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo
xdiv dco_clk ref hold low low high high div vdd 0 div
xretime dco_clk div clk_dig vdd 0 retime
xtdc_ctrl low low dco_clk sclk gclk clr load loadb vdd 0 tdc_ctrl
xoutbuf dco_clk clk_out vdd 0 outbuf
cw_dco_clk dco_clk 0 20f

* their own loads: pfd input and route, logic clock root, spine
cw_div div 0 10f
cpfd div 0 5f
cl_clk_dig clk_dig 0 50f
cspine clk_out 0 100f

* The operating point fails to converge from a cold guess on this ring, so the stage
* nodes start from the held state (n0 high and the chain alternating below it).
.ic v(xdco.n0)={vdd - 0.01} v(xdco.n1)=0 v(xdco.n2)={vdd - 0.01} v(xdco.n3)=0
+ v(xdco.n4)={vdd - 0.01} v(xdco.n5)=0 v(xdco.n6)={vdd - 0.01} v(xdco.n7)=0

* KLU, as in the loop deck, where it was 1.5 times faster than the default solver with
* edge times equal to a femtosecond. On this deck one run of seven stages and three rings
* took 36 s with KLU and 42 s without, with the same time points.
* The fine slices' switched nodes float at the operating point, so every node gets a 1e10 ohm
* shunt, as in the loop deck, to shorten the operating point.
* The direct attempt at the operating point fails at every setting and costs about 100
* iterations before gmin stepping finds the state, so it is left out (noopiter). Source stepping
* is faster but failed at three stages and five rings.
.option method=trap rshunt=1e10 klu noopiter
.save v(dco_clk) v(ref) v(hold) i(vheader)
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
wrdata dco_sweep.txt v(dco_clk) v(ref) v(hold) i(vheader)
.endc
.end
