* programmable divider, N = 8 + ratio[2:0] for N from 8 to 12

* ref and ratio3 are not connected. The ring cannot run between hold falling and the
* next ref edge, so releasing the count on hold itself restarts it on that edge without
* racing the DCO's start. ratio3 is 1 for every ratio from 8 to 12.
.subckt div dco_clk ref hold ratio0 ratio1 ratio2 ratio3 div vdd vss
xclock dco_clk hold clk run runb vdd vss div_clock
xpresc clk mc run runb qa qb a cnt vdd vss div_presc
xcount cnt runb ratio0 ratio1 ratio2 z mc vdd vss div_count
xout clk qa qb z run div vdd vss div_out

* estimated wires between the leaf cells
cw_clk clk vss 4f
cw_run run vss 3f
cw_runb runb vss 3f
cw_qa qa vss 2f
cw_qb qb vss 1f
cw_cnt cnt vss 2f
cw_z z vss 1f
cw_mc mc vss 1f
.ends div
