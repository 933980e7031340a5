v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -160 40 0 0 {name=p2 lab=qa}
C {devices/ipin.sym} -160 80 0 0 {name=p3 lab=qb}
C {devices/ipin.sym} -160 120 0 0 {name=p4 lab=z}
C {devices/ipin.sym} -160 160 0 0 {name=p5 lab=run}
C {devices/opin.sym} -160 200 0 0 {name=p6 lab=div}
C {devices/iopin.sym} -160 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -160 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 40 0 0 {name=MPO1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 40 0 0 {name=l1 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 140 10 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 70 0 1 {name=l3 sig_type=std_logic lab=fo0}
C {devices/lab_pin.sym} 140 40 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input stage, 950 MHz at the slow corner} 320 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 40 0 0 {name=MPO2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 40 0 0 {name=l5 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 780 10 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 70 0 1 {name=l7 sig_type=std_logic lab=fo0}
C {devices/lab_pin.sym} 780 40 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input stage, 950 MHz at the slow corner} 960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 40 0 0 {name=MPO3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l9 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l11 sig_type=std_logic lab=fo0}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {input stage, 950 MHz at the slow corner} 1600 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 200 0 0 {name=MPO4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 200 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 140 170 0 1 {name=l14 sig_type=std_logic lab=fo0}
C {devices/lab_pin.sym} 140 230 0 1 {name=l15 sig_type=std_logic lab=fo1}
C {devices/lab_pin.sym} 140 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {input stage clocked pull-up} 320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MNO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 200 0 0 {name=l17 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 780 170 0 1 {name=l18 sig_type=std_logic lab=fo1}
C {devices/lab_pin.sym} 780 230 0 1 {name=l19 sig_type=std_logic lab=fo5}
C {devices/lab_pin.sym} 780 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {input stage pull-down, wider when stacked} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l21 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l22 sig_type=std_logic lab=fo5}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 sig_type=std_logic lab=fo6}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {input stage pull-down, wider when stacked} 1600 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 360 0 0 {name=MNO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 360 0 0 {name=l25 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 140 330 0 1 {name=l26 sig_type=std_logic lab=fo6}
C {devices/lab_pin.sym} 140 390 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 360 0 1 {name=l28 sig_type=std_logic lab=vss}
T {input stage pull-down, wider when stacked} 320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 360 0 0 {name=MPO5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 360 0 0 {name=l29 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 780 330 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 390 0 1 {name=l31 sig_type=std_logic lab=fo2}
C {devices/lab_pin.sym} 780 360 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {precharge} 960 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MNO4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l33 sig_type=std_logic lab=fo1}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l34 sig_type=std_logic lab=fo2}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l35 sig_type=std_logic lab=fo3}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l36 sig_type=std_logic lab=vss}
T {fast evaluate keeps the output dip small} 1600 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 520 0 0 {name=MNO5 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 520 0 0 {name=l37 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 140 490 0 1 {name=l38 sig_type=std_logic lab=fo3}
C {devices/lab_pin.sym} 140 550 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {fast evaluate keeps the output dip small} 320 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 520 0 0 {name=MPO6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 520 0 0 {name=l41 sig_type=std_logic lab=fo2}
C {devices/lab_pin.sym} 780 490 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 550 0 1 {name=l43 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 780 520 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {output stage pull-up} 960 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MNO6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l45 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l46 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l47 sig_type=std_logic lab=fo4}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {output stage, weaker than the evaluate} 1600 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 680 0 0 {name=MNO7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 680 0 0 {name=l49 sig_type=std_logic lab=fo2}
C {devices/lab_pin.sym} 140 650 0 1 {name=l50 sig_type=std_logic lab=fo4}
C {devices/lab_pin.sym} 140 710 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 680 0 1 {name=l52 sig_type=std_logic lab=vss}
T {output stage, weaker than the evaluate} 320 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 680 0 0 {name=MPO7 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 680 0 0 {name=l53 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 780 650 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 710 0 1 {name=l55 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 780 680 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {reset to div = 0 while clk is held low} 960 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 680 0 0 {name=MP1 l=0.13u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 680 0 0 {name=l57 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 710 0 1 {name=l59 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1420 680 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives the pfd clock, the retime flop and 10 fF of route} 1600 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 840 0 0 {name=MN1 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 840 0 0 {name=l61 sig_type=std_logic lab=qo}
C {devices/lab_pin.sym} 140 810 0 1 {name=l62 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 140 870 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 840 0 1 {name=l64 sig_type=std_logic lab=vss}
T {drives the pfd clock, the retime flop and 10 fF of route} 320 830 0 0 0.2 0.2 {}
