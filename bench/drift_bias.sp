* dco bias lines in hold, impedance to ac current and the bias currents
.include kit.spice
.include params.spice
.include ../spice/dco.sp

vsupply vdd 0 {vdd}
xtie_sleep sleep vdd 0 sg13g2_tielo
xheader sleep vdd vdco 0 header

vsel0 sel0 0 {sel0 * vdd}
vsel1 sel1 0 {sel1 * vdd}
vsel2 sel2 0 {sel2 * vdd}
vring0 ring0 0 {ring0 * vdd}
vring1 ring1 0 {ring1 * vdd}
vring2 ring2 0 {ring2 * vdd}
vring3 ring3 0 {ring3 * vdd}
vring4 ring4 0 {ring4 * vdd}
vring5 ring5 0 {ring5 * vdd}
vfine0 fine0 0 {fine0 * vdd}
vfine1 fine1 0 {fine1 * vdd}
vfine2 fine2 0 {fine2 * vdd}
vfine3 fine3 0 {fine3 * vdd}
vfine4 fine4 0 {fine4 * vdd}
vfine5 fine5 0 {fine5 * vdd}
vfine6 fine6 0 {fine6 * vdd}
vfine7 fine7 0 {fine7 * vdd}
vhold hold 0 {vdd}
vref ref 0 0

xdco sel0 sel1 sel2 ring0 ring1 ring2 ring3 ring4 ring5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ ref hold dco_clk vdco 0 dco
cw_dco_clk dco_clk 0 20f

* one ac current into each line, run one at a time
iac_n 0 xdco.bias_n dc 0 ac {ac_n}
iac_p 0 xdco.bias_p dc 0 ac {ac_p}

.nodeset v(xdco.n0)={vdd} v(xdco.n1)=0 v(xdco.n2)={vdd} v(xdco.n3)=0
+ v(xdco.n4)={vdd} v(xdco.n5)=0 v(xdco.n6)={vdd} v(xdco.n7)=0
.option rshunt=1e10

.control
set num_threads=1
op
print v(vdco) v(xdco.bias_n) v(xdco.bias_p)
print @n.xdco.xbias.xmdiode_n.nsg13_lv_nmos[ids] @n.xdco.xbias.xmdiode_n.nsg13_lv_nmos[gm]
print @n.xdco.xbias.xmextra_n3.nsg13_lv_nmos[ids] @n.xdco.xbias.xmreplica_n.nsg13_lv_nmos[ids]
print @n.xdco.xbias.xmdiode_p.nsg13_lv_pmos[ids] @n.xdco.xbias.xmdiode_p.nsg13_lv_pmos[gm]
print @n.xdco.xbias.xmextra_p3.nsg13_lv_pmos[ids] @n.xdco.xbias.xmreplica_p.nsg13_lv_pmos[ids]
ac dec 20 1e4 1e10
let z_n = mag(v(xdco.bias_n))
let z_p = mag(v(xdco.bias_p))
let r_n = z_n[0]
let r_p = z_p[0]
meas ac corner_n when z_n={r_n / sqrt(2)} fall=1
meas ac corner_p when z_p={r_p / sqrt(2)} fall=1
print r_n r_p
.endc
.end
