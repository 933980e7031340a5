* header wake-up from standby into the dco's load
.include kit.spice
.include params.spice

* package ahead of the on-chip vdd, as in the loop bench
vsupply vpkg 0 {vdd}
lpkg vpkg vbond 1n
rpkg vbond vdd 0.2
xdecap vdd 0 sg13g2_decap_8 m=40

* sleep from the logic, falling at {wake}
vsleep sleep_source 0 pwl(0 {vdd} {wake} {vdd} {wake + edge} 0)
rsleep sleep_source sleep 50

vheader vdd vdd_header 0
xheader sleep vdd_header vdco 0 header

* dco at 600 MHz as its mean current, 2 mA at vdd
rdco vdco 0 {vdd / load}

.option method=trap
.save v(vdd) v(vdco) v(sleep) i(vheader)
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
wrdata header_wake.txt v(vdd) v(vdco) v(sleep) i(vheader)
.endc
.end
