v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=load}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=enb}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=done}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l6 sig_type=std_logic lab=loadn}
C {devices/lab_pin.sym} 180 100 0 0 {name=l7 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 220 130 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l9 sig_type=std_logic lab=vss}
T {2.5 fF on the control's load, which also opens the output latches} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 100 0 0 {name=l11 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 480 130 0 0 {name=l12 sig_type=std_logic lab=loadn}
C {devices/lab_pin.sym} 480 100 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {2.5 fF on the control's load, which also opens the output latches} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l14 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 700 100 0 0 {name=l15 sig_type=std_logic lab=loadn}
C {devices/lab_pin.sym} 740 130 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 100 0 0 {name=l17 sig_type=std_logic lab=vss}
T {fanout of two into the clear's gate, so a 150 ps window passes at the slow corner} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 100 0 0 {name=l19 sig_type=std_logic lab=loadn}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l20 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {fanout of two into the clear's gate, so a 150 ps window passes at the slow corner} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=MN3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l22 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l23 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l25 sig_type=std_logic lab=vss}
T {empties the ramp capacitor inside the shortest load window at the slow corner} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=R1 w=0.5e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l27 sig_type=std_logic lab=ramp}
T {ramp resistor, about 14 kOhm, polysilicon for a delay that moves less over corners than gates} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 0 {name=l28 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 200 330 0 0 {name=l29 sig_type=std_logic lab=vss}
T {ramp capacitor, about 96 fF, a time constant near 1.3 ns with R1} 140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=MN4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 0 {name=l30 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 440 300 0 0 {name=l31 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 480 330 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 300 0 0 {name=l33 sig_type=std_logic lab=vss}
T {switches near half the supply so that the delay follows RC, long to limit the current on the slow ramp} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=MP4 l=0.5u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 300 0 0 {name=l35 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 740 330 0 0 {name=l36 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 740 300 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {switches near half the supply so that the delay follows RC, long to limit the current on the slow ramp} 660 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l38 sig_type=std_logic lab=opened}
C {devices/lab_pin.sym} 960 300 0 0 {name=l39 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l41 sig_type=std_logic lab=vss}
T {sharpens the slow edge} 920 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 300 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l43 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l44 sig_type=std_logic lab=opened}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {sharpens the slow edge} 1180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l46 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l47 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l49 sig_type=std_logic lab=vss}
T {weak, puts the threshold near 0.8 V, above the first at every corner, and ends the strobe} 1440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 500 0 0 {name=l51 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 220 530 0 0 {name=l52 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 220 500 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {strong, puts the threshold near 0.8 V, above the first at every corner, and ends the strobe} 140 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 500 0 0 {name=MN7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l54 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 500 0 0 {name=l55 sig_type=std_logic lab=opened}
C {devices/lab_pin.sym} 480 530 0 0 {name=l56 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 480 500 0 0 {name=l57 sig_type=std_logic lab=vss}
T {strobe between the two thresholds, drives fourteen p gates and the route} 400 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=MN8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 0 {name=l58 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 700 500 0 0 {name=l59 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 740 530 0 0 {name=l60 sig_type=std_logic lab=stackload}
C {devices/lab_pin.sym} 740 500 0 0 {name=l61 sig_type=std_logic lab=vss}
T {strobe between the two thresholds, drives fourteen p gates and the route} 660 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 500 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 500 0 0 {name=l63 sig_type=std_logic lab=opened}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l64 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {strobe between the two thresholds, drives fourteen p gates and the route} 920 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 500 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l67 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l68 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {strobe between the two thresholds, drives fourteen p gates and the route} 1180 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l70 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l71 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l73 sig_type=std_logic lab=vss}
T {drives fourteen n gates and the route} 1440 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 700 0 0 {name=l75 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 730 0 0 {name=l76 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 700 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {drives fourteen n gates and the route} 140 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 700 0 0 {name=MN10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l78 sig_type=std_logic lab=stackload}
C {devices/lab_pin.sym} 440 700 0 0 {name=l79 sig_type=std_logic lab=loadn}
C {devices/lab_pin.sym} 480 730 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 700 0 0 {name=l81 sig_type=std_logic lab=vss}
T {blocks the strobe while the load window is open, where the ramp falls past both thresholds} 400 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 700 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 700 0 0 {name=l83 sig_type=std_logic lab=loadn}
C {devices/lab_pin.sym} 740 730 0 0 {name=l84 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 740 700 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {blocks the strobe while the load window is open, where the ramp falls past both thresholds} 660 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 700 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l86 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 960 700 0 0 {name=l87 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l89 sig_type=std_logic lab=vss}
T {done rises as the strobe closes and clocks the loop, into the route and the logic's clock input} 920 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 700 0 0 {name=MP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 670 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l91 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1260 730 0 0 {name=l92 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l93 sig_type=std_logic lab=vdd}
T {done rises as the strobe closes and clocks the loop, into the route and the logic's clock input} 1180 745 0 0 0.2 0.2 {}
