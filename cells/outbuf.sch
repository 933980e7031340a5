v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=dco_clk}
C {devices/opin.sym} -160 40 0 0 {name=p2 lab=clk_out}
C {devices/iopin.sym} -160 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -160 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 40 0 0 {name=MP1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 40 0 0 {name=l1 sig_type=std_logic lab=dco_clk}
C {devices/lab_pin.sym} 140 10 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 70 0 1 {name=l3 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 140 40 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small load on dco_clk} 320 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 40 0 0 {name=MN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 40 0 0 {name=l5 sig_type=std_logic lab=dco_clk}
C {devices/lab_pin.sym} 780 10 0 1 {name=l6 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small load on dco_clk} 960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 40 0 0 {name=MP2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l9 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l11 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {taper of about 2.8} 1600 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 200 0 0 {name=l13 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 140 170 0 1 {name=l14 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 140 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {taper of about 2.8} 320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 200 0 0 {name=MP3 l=0.13u w=6.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 200 0 0 {name=l17 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 780 170 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 230 0 1 {name=l19 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 780 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {taper of about 2.8} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN3 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l21 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l22 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {taper of about 2.8} 1600 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 360 0 0 {name=MP4 l=0.13u w=16.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 360 0 0 {name=l25 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 140 330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 390 0 1 {name=l27 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 140 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {edges near 80 ps into 100 fF at the slow corner} 320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 360 0 0 {name=MN4 l=0.13u w=8.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 360 0 0 {name=l29 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 780 330 0 1 {name=l30 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 780 390 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 360 0 1 {name=l32 sig_type=std_logic lab=vss}
T {edges near 80 ps into 100 fF at the slow corner} 960 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 560 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 120 530 0 1 {name=l33 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 120 590 0 1 {name=l34 sig_type=std_logic lab=vss}
T {estimated wire} 160 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 560 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 760 530 0 1 {name=l35 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 760 590 0 1 {name=l36 sig_type=std_logic lab=vss}
T {estimated wire} 800 550 0 0 0.2 0.2 {}
