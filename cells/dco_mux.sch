v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=n3}
C {devices/iopin.sym} -200 60 0 0 {name=p2 lab=n5}
C {devices/iopin.sym} -200 120 0 0 {name=p3 lab=n7}
C {devices/iopin.sym} -200 180 0 0 {name=p4 lab=n0}
C {devices/ipin.sym} -200 240 0 0 {name=p5 lab=sel3}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=sel5}
C {devices/ipin.sym} -200 360 0 0 {name=p7 lab=sel7}
C {devices/ipin.sym} -200 420 0 0 {name=p8 lab=sel3_b}
C {devices/ipin.sym} -200 480 0 0 {name=p9 lab=sel5_b}
C {devices/ipin.sym} -200 540 0 0 {name=p10 lab=sel7_b}
C {devices/iopin.sym} -200 600 0 0 {name=p11 lab=vdco}
C {devices/iopin.sym} -200 660 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=Mpass_n3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 220 150 0 0 {name=l2 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 180 120 2 0 {name=l3 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 220 120 0 0 {name=l4 sig_type=std_logic lab=vss}
T {one gate for all six rings, wide so its delay stays a small part of a stage} 300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 120 0 0 {name=Mpass_p3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 90 0 0 {name=l5 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 640 150 0 0 {name=l6 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 600 120 2 0 {name=l7 sig_type=std_logic lab=sel3_b}
C {devices/lab_pin.sym} 640 120 0 0 {name=l8 sig_type=std_logic lab=vdco}
T {matches the nmos half of the transmission gate} 720 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=Mpass_n5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l9 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1020 120 2 0 {name=l11 sig_type=std_logic lab=sel5}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l12 sig_type=std_logic lab=vss}
T {one gate for all six rings, wide so its delay stays a small part of a stage} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 120 0 0 {name=Mpass_p5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 90 0 0 {name=l13 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l14 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1440 120 2 0 {name=l15 sig_type=std_logic lab=sel5_b}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l16 sig_type=std_logic lab=vdco}
T {matches the nmos half of the transmission gate} 1560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=Mpass_n7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 0 {name=l17 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 220 370 0 0 {name=l18 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 180 340 2 0 {name=l19 sig_type=std_logic lab=sel7}
C {devices/lab_pin.sym} 220 340 0 0 {name=l20 sig_type=std_logic lab=vss}
T {one gate for all six rings, wide so its delay stays a small part of a stage} 300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 340 0 0 {name=Mpass_p7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 310 0 0 {name=l21 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 640 370 0 0 {name=l22 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 600 340 2 0 {name=l23 sig_type=std_logic lab=sel7_b}
C {devices/lab_pin.sym} 640 340 0 0 {name=l24 sig_type=std_logic lab=vdco}
T {matches the nmos half of the transmission gate} 720 380 0 0 0.2 0.2 {}
