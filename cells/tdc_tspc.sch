v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=q}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=qn}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l8 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 220 130 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 100 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {minimum, x has a whole period to precharge} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l11 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 440 100 0 0 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 480 130 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 100 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {precharge of x while clk is low} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 700 100 0 0 {name=l16 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 740 130 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 100 0 0 {name=l18 sig_type=std_logic lab=vss}
T {small, it loads the tap} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 100 0 0 {name=l20 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l21 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {precharges y within the low phase} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l23 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l24 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l26 sig_type=std_logic lab=vss}
T {at the foot, so b is low before clk rises and falling y does not pull x down; narrow, so a tap pulls the light x down as fast as the line moves} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l27 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l28 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l29 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l30 sig_type=std_logic lab=vss}
T {on top, y falls as soon as clk turns it on} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l32 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 330 0 0 {name=l33 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 300 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {qb floats while clk is low} 140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 0 {name=l35 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 300 0 0 {name=l36 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 480 330 0 0 {name=l37 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 480 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {qb floats while clk is low} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l39 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 700 300 0 0 {name=l40 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 740 330 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 300 0 0 {name=l42 sig_type=std_logic lab=vss}
T {qb floats while clk is low} 660 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l43 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 960 300 0 0 {name=l44 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {q is driven while qb holds its charge} 920 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 300 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l49 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {q is driven while qb holds its charge} 1180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l51 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l52 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {driven output for the latch} 1440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 500 0 0 {name=l56 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 220 530 0 0 {name=l57 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 220 500 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {driven output for the latch} 140 545 0 0 0.2 0.2 {}
