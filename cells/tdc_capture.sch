v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=enb}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l7 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 180 100 0 0 {name=l8 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 130 0 0 {name=l9 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 220 100 0 0 {name=l10 sig_type=std_logic lab=vss}
T {input gate, d is steady for nanoseconds around the strobe} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l11 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 440 100 0 0 {name=l12 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 480 130 0 0 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 480 100 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {input gate, d is steady for nanoseconds around the strobe} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l15 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 700 100 0 0 {name=l16 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 740 130 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 100 0 0 {name=l18 sig_type=std_logic lab=vss}
T {inner inverter, loaded by the driver and the keeper} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 100 0 0 {name=l20 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l21 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {inner inverter, loaded by the driver and the keeper} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l23 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l24 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l26 sig_type=std_logic lab=vss}
T {minimum keeper, cut from m by the feedback gate} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l28 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l29 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {minimum keeper, cut from m by the feedback gate} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l31 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 180 300 0 0 {name=l32 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l33 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 220 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {feedback gate, closes the loop while en is low} 140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 0 {name=l35 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 440 300 0 0 {name=l36 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 480 330 0 0 {name=l37 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 480 300 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {feedback gate, closes the loop while en is low} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l39 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 700 300 0 0 {name=l40 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 740 330 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 300 0 0 {name=l42 sig_type=std_logic lab=vss}
T {drives 30 fF of route and a flop input within 200 ps at the slow corner} 660 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 300 0 0 {name=l44 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l45 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {drives 30 fF of route and a flop input within 200 ps at the slow corner} 920 345 0 0 0.2 0.2 {}
