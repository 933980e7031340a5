* header awake: vdco ripple at the ring's edge rate
.include kit.spice
.include params.spice

vsupply vdd 0 {vdd}
vsleep sleep_source 0 0
rsleep sleep_source sleep 50
xheader sleep vdd vdco 0 header

* dco at 600 MHz as ten triangular current pulses a period (five stages, both edges), 2 mA mean
idco vdco 0 pulse(0 {load * period / (pulses * ramp)} 1n {ramp} {ramp} 1f {period / pulses})

.option method=trap
.save v(vdco)
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
wrdata header_ripple.txt v(vdco)
.endc
.end
