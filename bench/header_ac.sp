* header awake: vdd ripple to vdco and output impedance at the reference rate
.include kit.spice
.include params.spice

vsleep sleep_source 0 0
rsleep sleep_source sleep 50

* ripple on the supply of one copy
vsupply_ripple vdd_ripple 0 dc {vdd} ac 1
xheader_ripple sleep vdd_ripple vdco_ripple 0 header
rdco_ripple vdco_ripple 0 {vdd / load}

* current into the vdco of another
vsupply_probe vdd_probe 0 {vdd}
xheader_probe sleep vdd_probe vdco_probe 0 header
rdco_probe vdco_probe 0 {vdd / load}
iprobe 0 vdco_probe dc 0 ac 1

.ac lin 1 {frequency} {frequency}

.control
set num_threads=1
run
let ripple_re = real(v(vdco_ripple))
let ripple_im = imag(v(vdco_ripple))
let impedance_re = real(v(vdco_probe))
let impedance_im = imag(v(vdco_probe))
print ripple_re
print ripple_im
print impedance_re
print impedance_im
.endc
.end
