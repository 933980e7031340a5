v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=sleep}
C {devices/iopin.sym} -160 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -160 80 0 0 {name=p3 lab=vdco}
C {devices/iopin.sym} -160 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 40 0 0 {name=MP1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 40 0 0 {name=l1 sig_type=std_logic lab=sleep}
C {devices/lab_pin.sym} 140 10 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 70 0 1 {name=l3 sig_type=std_logic lab=sleepb}
C {devices/lab_pin.sym} 140 40 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {sleep input} 320 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 40 0 0 {name=MN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 40 0 0 {name=l5 sig_type=std_logic lab=sleep}
C {devices/lab_pin.sym} 780 10 0 1 {name=l6 sig_type=std_logic lab=sleepb}
C {devices/lab_pin.sym} 780 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sleep input} 960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 40 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l9 sig_type=std_logic lab=sleepb}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {turns the header off within a few ns} 1600 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=MN2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 200 0 0 {name=l13 sig_type=std_logic lab=sleepb}
C {devices/lab_pin.sym} 140 170 0 1 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 140 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {long and weak: vdco rises in about 0.1 us} 320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 200 0 0 {name=MP3 l=0.13u w=10u ng=5 m=60 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 200 0 0 {name=l17 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 780 170 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 230 0 1 {name=l19 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 780 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {600 um: under 10 mV at 2 mA, slow corner} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN4 l=4u w=10u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l21 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {20 pF (12.7 fF/um2 in inversion) keeps the edge-rate ripple near 1% of vdd} 1600 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 400 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 120 370 0 1 {name=l25 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 120 430 0 1 {name=l26 sig_type=std_logic lab=vss}
T {estimated wire} 160 390 0 0 0.2 0.2 {}
