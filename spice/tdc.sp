* 8-tap TDC with sign flop, output latches, coarse counter and capture register

.subckt tdc start stop lead dco_clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 tlead
+ coarse0 coarse1 coarse2 coarse3 coarse4 done vdd vss

* launch and delay line
* Start is split into two phases, pulled into step by the launch stages, and runs down two coupled
* chains. Each position samples the chain that rises there, so every flop sees a rising edge.
xsplit0 start splitb vdd vss tdc_inv
xsplit1 splitb launchp0 vdd vss tdc_inv
xsplit2 start launchm0 vdd vss tdc_inv
xlaunch1 launchp0 launchm0 launchp1 launchm1 vdd vss tdc_launch
xlaunch2 launchp1 launchm1 launchp2 launchm2 vdd vss tdc_launch
xstage0 launchp2 launchm2 tapb0 tap0 vdd vss tdc_stage
xstage1 tapb0 tap0 tap1 tapb1 vdd vss tdc_stage
xstage2 tap1 tapb1 tapb2 tap2 vdd vss tdc_stage
xstage3 tapb2 tap2 tap3 tapb3 vdd vss tdc_stage
xstage4 tap3 tapb3 tapb4 tap4 vdd vss tdc_stage
xstage5 tapb4 tap4 tap5 tapb5 vdd vss tdc_stage
xstage6 tap5 tapb5 tapb6 tap6 vdd vss tdc_stage
xstage7 tapb6 tap6 tap7 tapb7 vdd vss tdc_stage
xstage8 tap7 tapb7 tapb8 tap8 vdd vss tdc_stage
xstage9 tapb8 tap8 taila tailb vdd vss tdc_stage

* launch trim
* Four line loads on each launch node delay tap 0 to the sampling instant for a comparison
* of zero.
xtrimp1a launchp1 vdd vss tdc_load
xtrimp1b launchp1 vdd vss tdc_load
xtrimp1c launchp1 vdd vss tdc_load
xtrimp1d launchp1 vdd vss tdc_load
xtrimm1a launchm1 vdd vss tdc_load
xtrimm1b launchm1 vdd vss tdc_load
xtrimm1c launchm1 vdd vss tdc_load
xtrimm1d launchm1 vdd vss tdc_load
xtrimp2a launchp2 vdd vss tdc_load
xtrimp2b launchp2 vdd vss tdc_load
xtrimp2c launchp2 vdd vss tdc_load
xtrimp2d launchp2 vdd vss tdc_load
xtrimm2a launchm2 vdd vss tdc_load
xtrimm2b launchm2 vdd vss tdc_load
xtrimm2c launchm2 vdd vss tdc_load
xtrimm2d launchm2 vdd vss tdc_load

* line ends and dummy loads
xtaila taila vdd vss tdc_load
xtailb tailb vdd vss tdc_load
xtapb0 tapb0 vdd vss tdc_load
xtapb1 tapb1 vdd vss tdc_load
xtapb2 tapb2 vdd vss tdc_load
xtapb3 tapb3 vdd vss tdc_load
xtapb4 tapb4 vdd vss tdc_load
xtapb5 tapb5 vdd vss tdc_load
xtapb6 tapb6 vdd vss tdc_load
xtapb7 tapb7 vdd vss tdc_load
xtapb8 tapb8 vdd vss tdc_load

* sampling flops
xsample0 tap0 sclk spare0 sparen0 vdd vss tdc_tspc
xsample1 tap1 sclk q1 qn1 vdd vss tdc_tspc
xsample2 tap2 sclk q2 qn2 vdd vss tdc_tspc
xsample3 tap3 sclk q3 qn3 vdd vss tdc_tspc
xsample4 tap4 sclk q4 qn4 vdd vss tdc_tspc
xsample5 tap5 sclk q5 qn5 vdd vss tdc_tspc
xsample6 tap6 sclk q6 qn6 vdd vss tdc_tspc
xsample7 tap7 sclk q7 qn7 vdd vss tdc_tspc
xsample8 tap8 sclk q8 qn8 vdd vss tdc_tspc
xsign lead sclk qs qns vdd vss tdc_tspc

* output latches, open in the load window after the reset
xtherm0 qn1 load loadb held0 vdd vss tdc_latch
xtherm1 qn2 load loadb held1 vdd vss tdc_latch
xtherm2 qn3 load loadb held2 vdd vss tdc_latch
xtherm3 qn4 load loadb held3 vdd vss tdc_latch
xtherm4 qn5 load loadb held4 vdd vss tdc_latch
xtherm5 qn6 load loadb held5 vdd vss tdc_latch
xtherm6 qn7 load loadb held6 vdd vss tdc_latch
xtherm7 qn8 load loadb held7 vdd vss tdc_latch
xtlead qns load loadb heldlead vdd vss tdc_latch

* clocks, count gate, load window and clear
xctrl start stop dco_clk sclk0 gclk clr load loadb vdd vss tdc_ctrl

* sampling clock
* The flops are clocked from the control block's copy of stop through two stages of the line's
* inverter, two and then four wide. The control block's own driver gave a 165 to 198 ps edge at
* ss, 1.14 V, -40 C, slower as fewer taps had passed, and the flops decided late on it.
xsclkb0 sclk0 sclkb vdd vss tdc_inv
xsclkb1 sclk0 sclkb vdd vss tdc_inv
xsclk0 sclkb sclk vdd vss tdc_inv
xsclk1 sclkb sclk vdd vss tdc_inv
xsclk2 sclkb sclk vdd vss tdc_inv
xsclk3 sclkb sclk vdd vss tdc_inv

* coarse counter, ripple up on qb
xcount0 gclk clr c0 cb0 vdd vss tdc_count
xcount1 cb0 clr c1 cb1 vdd vss tdc_count
xcount2 cb1 clr c2 cb2 vdd vss tdc_count
xcount3 cb2 clr c3 cb3 vdd vss tdc_count
xcount4 cb3 clr c4 cb4 vdd vss tdc_count
xcoarse0 cb0 load loadb heldcount0 vdd vss tdc_latch
xcoarse1 cb1 load loadb heldcount1 vdd vss tdc_latch
xcoarse2 cb2 load loadb heldcount2 vdd vss tdc_latch
xcoarse3 cb3 load loadb heldcount3 vdd vss tdc_latch
xcoarse4 cb4 load loadb heldcount4 vdd vss tdc_latch

* capture register, loaded on a strobe a fixed delay after the load window closes
* done rises as the strobe closes and clocks the loop filter, so every comparison is read a fixed
* time after it ends, whatever the sign of the error.
xstrobe load capture captureb done vdd vss tdc_strobe
xcapture0 held0 capture captureb therm0 vdd vss tdc_capture
xcapture1 held1 capture captureb therm1 vdd vss tdc_capture
xcapture2 held2 capture captureb therm2 vdd vss tdc_capture
xcapture3 held3 capture captureb therm3 vdd vss tdc_capture
xcapture4 held4 capture captureb therm4 vdd vss tdc_capture
xcapture5 held5 capture captureb therm5 vdd vss tdc_capture
xcapture6 held6 capture captureb therm6 vdd vss tdc_capture
xcapture7 held7 capture captureb therm7 vdd vss tdc_capture
xcapture8 heldlead capture captureb tlead vdd vss tdc_capture
xcapture9 heldcount0 capture captureb coarse0 vdd vss tdc_capture
xcapture10 heldcount1 capture captureb coarse1 vdd vss tdc_capture
xcapture11 heldcount2 capture captureb coarse2 vdd vss tdc_capture
xcapture12 heldcount3 capture captureb coarse3 vdd vss tdc_capture
xcapture13 heldcount4 capture captureb coarse4 vdd vss tdc_capture

* estimated wire
ctap0 tap0 vss 0.3f
ctapb0 tapb0 vss 0.3f
ctap1 tap1 vss 0.3f
ctapb1 tapb1 vss 0.3f
ctap2 tap2 vss 0.3f
ctapb2 tapb2 vss 0.3f
ctap3 tap3 vss 0.3f
ctapb3 tapb3 vss 0.3f
ctap4 tap4 vss 0.3f
ctapb4 tapb4 vss 0.3f
ctap5 tap5 vss 0.3f
ctapb5 tapb5 vss 0.3f
ctap6 tap6 vss 0.3f
ctapb6 tapb6 vss 0.3f
ctap7 tap7 vss 0.3f
ctapb7 tapb7 vss 0.3f
ctap8 tap8 vss 0.3f
ctapb8 tapb8 vss 0.3f
csclk0 sclk0 vss 1f
csclkb sclkb vss 1f
csclk sclk vss 6f
cgclk gclk vss 1f
cclr clr vss 3f
cload load vss 6f
cloadb loadb vss 6f
cheld0 held0 vss 2f
cheld1 held1 vss 2f
cheld2 held2 vss 2f
cheld3 held3 vss 2f
cheld4 held4 vss 2f
cheld5 held5 vss 2f
cheld6 held6 vss 2f
cheld7 held7 vss 2f
cheldlead heldlead vss 2f
cheldcount0 heldcount0 vss 2f
cheldcount1 heldcount1 vss 2f
cheldcount2 heldcount2 vss 2f
cheldcount3 heldcount3 vss 2f
cheldcount4 heldcount4 vss 2f
ccapture capture vss 6f
ccaptureb captureb vss 6f
cdone done vss 2f
.ends
