v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=cnt}
C {devices/ipin.sym} -160 40 0 0 {name=p2 lab=runb}
C {devices/ipin.sym} -160 80 0 0 {name=p3 lab=ratio0}
C {devices/ipin.sym} -160 120 0 0 {name=p4 lab=ratio1}
C {devices/ipin.sym} -160 160 0 0 {name=p5 lab=ratio2}
C {devices/opin.sym} -160 200 0 0 {name=p6 lab=z}
C {devices/opin.sym} -160 240 0 0 {name=p7 lab=mc}
C {devices/iopin.sym} -160 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -160 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 40 0 0 {name=MPU1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 40 0 0 {name=l1 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 140 10 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 70 0 1 {name=l3 sig_type=std_logic lab=cu0}
C {devices/lab_pin.sym} 140 40 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input stage, 950 MHz at the slow corner} 320 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 40 0 0 {name=MPU2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 40 0 0 {name=l5 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 780 10 0 1 {name=l6 sig_type=std_logic lab=cu0}
C {devices/lab_pin.sym} 780 70 0 1 {name=l7 sig_type=std_logic lab=cu1}
C {devices/lab_pin.sym} 780 40 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input stage clocked pull-up} 960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 40 0 0 {name=MNU1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l9 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l10 sig_type=std_logic lab=cu1}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input stage pull-down, wider when stacked} 1600 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 200 0 0 {name=MPU3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 200 0 0 {name=l13 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 140 170 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 230 0 1 {name=l15 sig_type=std_logic lab=cu2}
C {devices/lab_pin.sym} 140 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharge} 320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MNU2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 200 0 0 {name=l17 sig_type=std_logic lab=cu1}
C {devices/lab_pin.sym} 780 170 0 1 {name=l18 sig_type=std_logic lab=cu2}
C {devices/lab_pin.sym} 780 230 0 1 {name=l19 sig_type=std_logic lab=cu3}
C {devices/lab_pin.sym} 780 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {fast evaluate keeps the output dip small} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNU3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l21 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l22 sig_type=std_logic lab=cu3}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {fast evaluate keeps the output dip small} 1600 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 360 0 0 {name=MPU4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 360 0 0 {name=l25 sig_type=std_logic lab=cu2}
C {devices/lab_pin.sym} 140 330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 390 0 1 {name=l27 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 140 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {output stage pull-up} 320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 360 0 0 {name=MNU4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 360 0 0 {name=l29 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 780 330 0 1 {name=l30 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 780 390 0 1 {name=l31 sig_type=std_logic lab=cu4}
C {devices/lab_pin.sym} 780 360 0 1 {name=l32 sig_type=std_logic lab=vss}
T {output stage, weaker than the evaluate} 960 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MNU5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l33 sig_type=std_logic lab=cu2}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l34 sig_type=std_logic lab=cu4}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l36 sig_type=std_logic lab=vss}
T {output stage, weaker than the evaluate} 1600 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 520 0 0 {name=MNU6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 520 0 0 {name=l37 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 140 490 0 1 {name=l38 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 140 550 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {reset to the first cycle} 320 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 520 0 0 {name=MPV1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 520 0 0 {name=l41 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 780 490 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 550 0 1 {name=l43 sig_type=std_logic lab=cv0}
C {devices/lab_pin.sym} 780 520 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {input stage, 950 MHz at the slow corner} 960 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=MPV2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l45 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l46 sig_type=std_logic lab=cv0}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l47 sig_type=std_logic lab=cv1}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {input stage clocked pull-up} 1600 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 680 0 0 {name=MNV1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 680 0 0 {name=l49 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 140 650 0 1 {name=l50 sig_type=std_logic lab=cv1}
C {devices/lab_pin.sym} 140 710 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 680 0 1 {name=l52 sig_type=std_logic lab=vss}
T {input stage pull-down, wider when stacked} 320 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 680 0 0 {name=MPV3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 680 0 0 {name=l53 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 780 650 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 710 0 1 {name=l55 sig_type=std_logic lab=cv2}
C {devices/lab_pin.sym} 780 680 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {precharge} 960 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 680 0 0 {name=MNV2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 680 0 0 {name=l57 sig_type=std_logic lab=cv1}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l58 sig_type=std_logic lab=cv2}
C {devices/lab_pin.sym} 1420 710 0 1 {name=l59 sig_type=std_logic lab=cv3}
C {devices/lab_pin.sym} 1420 680 0 1 {name=l60 sig_type=std_logic lab=vss}
T {fast evaluate keeps the output dip small} 1600 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 840 0 0 {name=MNV3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 840 0 0 {name=l61 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 140 810 0 1 {name=l62 sig_type=std_logic lab=cv3}
C {devices/lab_pin.sym} 140 870 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 840 0 1 {name=l64 sig_type=std_logic lab=vss}
T {fast evaluate keeps the output dip small} 320 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 840 0 0 {name=MPV4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 840 0 0 {name=l65 sig_type=std_logic lab=cv2}
C {devices/lab_pin.sym} 780 810 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 870 0 1 {name=l67 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 780 840 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {output stage pull-up} 960 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 840 0 0 {name=MNV4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l69 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l70 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l71 sig_type=std_logic lab=cv4}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l72 sig_type=std_logic lab=vss}
T {output stage, weaker than the evaluate} 1600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1000 0 0 {name=MNV5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1000 0 0 {name=l73 sig_type=std_logic lab=cv2}
C {devices/lab_pin.sym} 140 970 0 1 {name=l74 sig_type=std_logic lab=cv4}
C {devices/lab_pin.sym} 140 1030 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 1000 0 1 {name=l76 sig_type=std_logic lab=vss}
T {output stage, weaker than the evaluate} 320 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1000 0 0 {name=MNV6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l77 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 780 970 0 1 {name=l78 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {reset to the first cycle} 960 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MP1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l81 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l83 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {johnson inversion, two periods to settle} 1600 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1160 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1160 0 0 {name=l85 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 140 1130 0 1 {name=l86 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 140 1190 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 1160 0 1 {name=l88 sig_type=std_logic lab=vss}
T {johnson inversion, two periods to settle} 320 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1160 0 0 {name=MP2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l89 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 780 1130 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1190 0 1 {name=l91 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 780 1160 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {end-of-count nor, one period to settle} 960 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1160 0 0 {name=MP3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1160 0 0 {name=l93 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l94 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1420 1190 0 1 {name=l95 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1420 1160 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {end-of-count nor, one period to settle} 1600 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1320 0 0 {name=MN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1320 0 0 {name=l97 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 140 1290 0 1 {name=l98 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 140 1350 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 1320 0 1 {name=l100 sig_type=std_logic lab=vss}
T {end-of-count nor} 320 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1320 0 0 {name=MN3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1320 0 0 {name=l101 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 780 1290 0 1 {name=l102 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 780 1350 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1320 0 1 {name=l104 sig_type=std_logic lab=vss}
T {end-of-count nor} 960 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1320 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1320 0 0 {name=l105 sig_type=std_logic lab=ratio2}
C {devices/lab_pin.sym} 1420 1290 0 1 {name=l106 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1320 0 1 {name=l108 sig_type=std_logic lab=vss}
T {mode logic, two periods to settle} 1600 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1480 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1480 0 0 {name=l109 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 140 1450 0 1 {name=l110 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 140 1510 0 1 {name=l111 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 140 1480 0 1 {name=l112 sig_type=std_logic lab=vss}
T {mode logic} 320 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1480 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1480 0 0 {name=l113 sig_type=std_logic lab=ratio1}
C {devices/lab_pin.sym} 780 1450 0 1 {name=l114 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 780 1510 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1480 0 1 {name=l116 sig_type=std_logic lab=vss}
T {mode logic} 960 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1480 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1480 0 0 {name=l117 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1420 1450 0 1 {name=l118 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 1420 1510 0 1 {name=l119 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 1420 1480 0 1 {name=l120 sig_type=std_logic lab=vss}
T {mode logic} 1600 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1640 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1640 0 0 {name=l121 sig_type=std_logic lab=ratio0}
C {devices/lab_pin.sym} 140 1610 0 1 {name=l122 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 140 1670 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 1640 0 1 {name=l124 sig_type=std_logic lab=vss}
T {mode logic} 320 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1640 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1640 0 0 {name=l125 sig_type=std_logic lab=ratio2}
C {devices/lab_pin.sym} 780 1610 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1670 0 1 {name=l127 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 780 1640 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {mode logic, three in series} 960 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1640 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1640 0 0 {name=l129 sig_type=std_logic lab=v}
C {devices/lab_pin.sym} 1420 1610 0 1 {name=l130 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1420 1670 0 1 {name=l131 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 1420 1640 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {mode logic} 1600 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1800 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1800 0 0 {name=l133 sig_type=std_logic lab=ratio1}
C {devices/lab_pin.sym} 140 1770 0 1 {name=l134 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 140 1830 0 1 {name=l135 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 140 1800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {mode logic} 320 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1800 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1800 0 0 {name=l137 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 780 1770 0 1 {name=l138 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 780 1830 0 1 {name=l139 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 780 1800 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {mode logic} 960 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l141 sig_type=std_logic lab=ratio0}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l142 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l143 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {mode logic} 1600 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1960 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1960 0 0 {name=l145 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 140 1930 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 1990 0 1 {name=l147 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 140 1960 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {mode output} 320 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1960 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1960 0 0 {name=l149 sig_type=std_logic lab=mcb}
C {devices/lab_pin.sym} 780 1930 0 1 {name=l150 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 780 1990 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1960 0 1 {name=l152 sig_type=std_logic lab=vss}
T {mode output} 960 1950 0 0 0.2 0.2 {}
