v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l5 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {same as a line stage, splits start into two phases} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MP1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 100 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 480 130 0 0 {name=l11 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 480 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {same as a line stage} 400 145 0 0 0.2 0.2 {}
