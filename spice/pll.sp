* analog top of the clock pll

.subckt pll refin sleep hold ratio0 ratio1 ratio2 ratio3
+ stage_sel0 stage_sel1 stage_sel2 ring_en0 ring_en1 ring_en2 ring_en3 ring_en4 ring_en5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ clk_ref clk_dig therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 tlead
+ coarse0 coarse1 coarse2 coarse3 coarse4 clk_done clk_out vdd vss

* reference and supply
xrefbuf refin ref clk_ref vdd vss refbuf
xheader sleep vdd vdco vss header

* code drivers from the logic
xdrv_hold hold_d hold vdd vss sg13g2_buf_2
xdrv_s0 sel_d0 stage_sel0 vdd vss sg13g2_buf_1
xdrv_s1 sel_d1 stage_sel1 vdd vss sg13g2_buf_1
xdrv_s2 sel_d2 stage_sel2 vdd vss sg13g2_buf_1
xdrv_r0 ring_d0 ring_en0 vdd vss sg13g2_buf_1
xdrv_r1 ring_d1 ring_en1 vdd vss sg13g2_buf_1
xdrv_r2 ring_d2 ring_en2 vdd vss sg13g2_buf_1
xdrv_r3 ring_d3 ring_en3 vdd vss sg13g2_buf_1
xdrv_r4 ring_d4 ring_en4 vdd vss sg13g2_buf_1
xdrv_r5 ring_d5 ring_en5 vdd vss sg13g2_buf_1
xdrv_f0 fine_d0 fine0 vdd vss sg13g2_buf_1
xdrv_f1 fine_d1 fine1 vdd vss sg13g2_buf_1
xdrv_f2 fine_d2 fine2 vdd vss sg13g2_buf_1
xdrv_f3 fine_d3 fine3 vdd vss sg13g2_buf_1
xdrv_f4 fine_d4 fine4 vdd vss sg13g2_buf_1
xdrv_f5 fine_d5 fine5 vdd vss sg13g2_buf_1
xdrv_f6 fine_d6 fine6 vdd vss sg13g2_buf_1
xdrv_f7 fine_d7 fine7 vdd vss sg13g2_buf_1

* oscillator
xdco sel_d0 sel_d1 sel_d2 ring_d0 ring_d1 ring_d2 ring_d3 ring_d4 ring_d5
+ fine_d0 fine_d1 fine_d2 fine_d3 fine_d4 fine_d5 fine_d6 fine_d7
+ ref hold_d dco_clk vdco vss dco

* phase detection
xpfd ref div hold_d start stop lead vdd vss pfd
xtdc start stop lead dco_clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 tlead
+ coarse0 coarse1 coarse2 coarse3 coarse4 clk_done vdd vss tdc

* feedback and clocks
xdiv dco_clk ref hold_d ratio0 ratio1 ratio2 ratio3 div vdd vss div
xretime dco_clk div clk_dig vdd vss retime
xoutbuf dco_clk clk_out vdd vss outbuf

* estimated wires between blocks
cw_ref ref vss 15f
cw_dco_clk dco_clk vss 20f
cw_div div vss 10f
cw_hold hold_d vss 30f
cw_start start vss 5f
cw_stop stop vss 10f
cw_lead lead vss 5f
.ends pll
