* refbuf, pfd and tdc as connected in the loop, with their loads

.include kit.spice
.include params.spice
.include ../spice/tdc.sp
.include ../spice/div.sp
.include stimulus.spice

* supplies, one a block for power
vdd vdd 0 {vdd}
vss vss 0 0
vrefbuf vdd_refbuf 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vtdc vdd_tdc 0 {vdd}

* reference from the pad through 50 ohm
rrefin refin_source refin 50
xrefbuf refin ref clk_ref vdd_refbuf vss refbuf
* ref also clocks the DCO start gate and the divider restart flop
xstartgate startgate ref vdd vdd vss sg13g2_nand2_1
xrestart restart ref vdd vss sg13g2_inv_1
* estimated wire
cref ref vss 10f
xlogicclock logicq logicqb clk_ref vss vdd vdd vss sg13g2_dfrbp_1
* estimated wire
cclkref clk_ref vss 20f

* divided clock, hold and DCO clock from kit gates
rdiv div_source div_in 50
xdivout div div_in vdd vss sg13g2_buf_2
* div also feeds the retime flop
xretime retimeq retimeqb dco_clk div vdd vdd vss sg13g2_dfrbp_1
* estimated wire
cdiv div vss 10f
rhold hold_source hold_in 50
xholdout hold hold_in vdd vss sg13g2_buf_1
rdco dco_source dco_in 50
xdcoout dco_clk dco_in vdd vss sg13g2_buf_2

* the divider at N = 12 on the same dco_clk, for its delay
xdivider dco_clk ref hold vss vss vdd vdd divided vdd vss div
* pfd input and estimated wire
cdivided divided vss 15f

* detector
xpfd ref div hold start stop lead vdd_pfd vss pfd
* estimated wire
cstart start vss 3f
cstop stop vss 3f
clead lead vss 3f
xtdc start stop lead dco_clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 tlead
+ coarse0 coarse1 coarse2 coarse3 coarse4 done vdd_tdc vss tdc

* route and logic input on every output
* estimated wire
cwire0 therm0 vss 30f
cwire1 therm1 vss 30f
cwire2 therm2 vss 30f
cwire3 therm3 vss 30f
cwire4 therm4 vss 30f
cwire5 therm5 vss 30f
cwire6 therm6 vss 30f
cwire7 therm7 vss 30f
cwire8 tlead vss 30f
cwire9 coarse0 vss 30f
cwire10 coarse1 vss 30f
cwire11 coarse2 vss 30f
cwire12 coarse3 vss 30f
cwire13 coarse4 vss 30f
xread0 read0 readb0 vss therm0 vdd vdd vss sg13g2_dfrbp_1
xread1 read1 readb1 vss therm1 vdd vdd vss sg13g2_dfrbp_1
xread2 read2 readb2 vss therm2 vdd vdd vss sg13g2_dfrbp_1
xread3 read3 readb3 vss therm3 vdd vdd vss sg13g2_dfrbp_1
xread4 read4 readb4 vss therm4 vdd vdd vss sg13g2_dfrbp_1
xread5 read5 readb5 vss therm5 vdd vdd vss sg13g2_dfrbp_1
xread6 read6 readb6 vss therm6 vdd vdd vss sg13g2_dfrbp_1
xread7 read7 readb7 vss therm7 vdd vdd vss sg13g2_dfrbp_1
xread8 read8 readb8 vss tlead vdd vdd vss sg13g2_dfrbp_1
xread9 read9 readb9 vss coarse0 vdd vdd vss sg13g2_dfrbp_1
xread10 read10 readb10 vss coarse1 vdd vdd vss sg13g2_dfrbp_1
xread11 read11 readb11 vss coarse2 vdd vdd vss sg13g2_dfrbp_1
xread12 read12 readb12 vss coarse3 vdd vdd vss sg13g2_dfrbp_1
xread13 read13 readb13 vss coarse4 vdd vdd vss sg13g2_dfrbp_1

* done clocks the loop: its route and a clock input
* estimated wire
cwiredone done vss 30f
xdoneclock doneq doneqb done vss vdd vdd vss sg13g2_dfrbp_1

* the capture latches start at 0, as in the loop decks, so that the operating point has one solution
.ic v(xtdc.xcapture0.m)=0 v(xtdc.xcapture1.m)=0 v(xtdc.xcapture2.m)=0 v(xtdc.xcapture3.m)=0
+ v(xtdc.xcapture4.m)=0 v(xtdc.xcapture5.m)=0 v(xtdc.xcapture6.m)=0 v(xtdc.xcapture7.m)=0
+ v(xtdc.xcapture8.m)=0 v(xtdc.xcapture9.m)=0 v(xtdc.xcapture10.m)=0 v(xtdc.xcapture11.m)=0
+ v(xtdc.xcapture12.m)=0 v(xtdc.xcapture13.m)=0

* KLU, as in the loop deck, where it was 1.5 times faster than the default solver with
* edge times equal to a femtosecond. It was not timed on this deck alone.
.option method=trap klu
.tran {tmax} {tstop} 0 {tmax}
.save v(refin) v(ref) v(div) v(hold) v(start) v(stop) v(lead) v(dco_clk) v(divided)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(tlead)
+ v(coarse0) v(coarse1) v(coarse2) v(coarse3) v(coarse4)
+ v(xtdc.tap0) v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8)
+ v(xtdc.capture) v(done) i(vrefbuf) i(vpfd) i(vtdc)

.control
set num_threads=1
run
set wr_singlescale
wrdata waves.txt v(refin) v(ref) v(div) v(hold) v(start) v(stop) v(lead) v(dco_clk) v(divided)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(tlead)
+ v(coarse0) v(coarse1) v(coarse2) v(coarse3) v(coarse4)
+ v(xtdc.tap0) v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8)
+ v(xtdc.capture) v(done) i(vrefbuf) i(vpfd) i(vtdc)
quit
.endc

.end
