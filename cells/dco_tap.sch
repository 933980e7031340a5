v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 60 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 120 0 0 {name=p3 lab=vdco}
C {devices/iopin.sym} -200 180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=Msense_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 220 150 0 0 {name=l2 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 180 120 2 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 120 0 0 {name=l4 sig_type=std_logic lab=vdco}
T {small, so the tap adds little load to n1} 300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=Msense_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 90 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 640 150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 120 2 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 640 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {small, so the tap adds little load to n1} 720 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 120 0 0 {name=Mdrive_p l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l9 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 120 2 0 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l12 sig_type=std_logic lab=vdco}
T {fast edges into 25 fF of next-stage input and wire} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 120 0 0 {name=Mdrive_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 90 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 120 2 0 {name=l15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l16 sig_type=std_logic lab=vss}
T {fast edges into 25 fF of next-stage input and wire} 1560 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 400 0 0 {name=Cwire_mid m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 370 0 0 {name=l17 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 200 430 0 0 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire between the two inverters} 230 440 0 0 0.2 0.2 {}
