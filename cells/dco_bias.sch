v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -200 0 0 0 {name=p1 lab=bias_n}
C {devices/opin.sym} -200 60 0 0 {name=p2 lab=bias_p}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=stage_sel0}
C {devices/ipin.sym} -200 180 0 0 {name=p4 lab=stage_sel2}
C {devices/iopin.sym} -200 240 0 0 {name=p5 lab=vdco}
C {devices/iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=Mreplica_n l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 220 150 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 120 2 0 {name=l3 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 220 120 0 0 {name=l4 sig_type=std_logic lab=vss}
T {replica of a ring nmos at full gate drive, so the fine current tracks the ring} 300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 120 0 0 {name=Mmirror_diode_p l=0.5u w=1u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 90 0 0 {name=l5 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 640 150 0 0 {name=l6 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 600 120 2 0 {name=l7 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 640 120 0 0 {name=l8 sig_type=std_logic lab=vdco}
T {six units against eight in the mirror, so four thirds of the replica current} 720 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 120 0 0 {name=Mmirror_p l=0.5u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l9 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1020 120 2 0 {name=l11 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l12 sig_type=std_logic lab=vdco}
T {four thirds of the replica current} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 120 0 0 {name=Mreplica_p l=0.3u w=0.375u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 90 0 0 {name=l13 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l14 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 1440 120 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l16 sig_type=std_logic lab=vdco}
T {replica of a ring pmos, 2.5x the nmos replica like the ring} 1560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=Mmirror_diode_n l=0.5u w=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 0 {name=l17 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 220 370 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 340 2 0 {name=l19 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 220 340 0 0 {name=l20 sig_type=std_logic lab=vss}
T {six units against eight in the mirror, so four thirds of the replica current} 300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 340 0 0 {name=Mmirror_n l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 310 0 0 {name=l21 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 640 370 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 340 2 0 {name=l23 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 640 340 0 0 {name=l24 sig_type=std_logic lab=vss}
T {four thirds of the replica current} 720 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 340 0 0 {name=Mdiode_n l=0.5u w=0.15u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 310 0 0 {name=l25 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 340 2 0 {name=l27 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1060 340 0 0 {name=l28 sig_type=std_logic lab=vss}
T {36 leg units at four times the current of nine, the five- and seven-stage fine range} 1140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 340 0 0 {name=Mdiode_p l=0.5u w=0.15u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 310 0 0 {name=l29 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l30 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1440 340 2 0 {name=l31 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1480 340 0 0 {name=l32 sig_type=std_logic lab=vdco}
T {36 leg units at four times the current of nine, the five- and seven-stage fine range} 1560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=Mextra_n3 l=0.5u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l49 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 220 810 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 780 2 0 {name=l51 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 220 780 0 0 {name=l52 sig_type=std_logic lab=vss}
T {44 units in all at three stages} 300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=Mselect_n3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 0 {name=l53 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 640 810 0 0 {name=l54 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 600 780 2 0 {name=l55 sig_type=std_logic lab=stage_sel0}
C {devices/lab_pin.sym} 640 780 0 0 {name=l56 sig_type=std_logic lab=vss}
T {switch, wide so its drop stays a few millivolts} 720 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=Mextra_p3 l=0.5u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l57 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l58 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 1020 780 2 0 {name=l59 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l60 sig_type=std_logic lab=vdco}
T {44 units in all at three stages} 1140 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=Mselect_p3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l61 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 1480 810 0 0 {name=l62 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1440 780 2 0 {name=l63 sig_type=std_logic lab=stage_sel0}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l64 sig_type=std_logic lab=vss}
T {nmos switch, passes the mid-rail bias with the code's full gate drive} 1560 820 0 0 0.2 0.2 {}
T {No decoupling capacitor on bias_n or bias_p. The legs kick both lines when the ring starts, and 4 pF on the} 200 1000 0 0 0.2 0.2 {}
T {diodes took 60 ns to put the charge back (slow corner). The legs' own 1.4 pF and four times the diode current settle in 4 to 6 ns.} 200 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1280 0 0 {name=Cwire_select m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l73 sig_type=std_logic lab=stage_sel0}
C {devices/lab_pin.sym} 200 1310 0 0 {name=l74 sig_type=std_logic lab=vss}
T {estimated wire, stage select into the bias} 230 1320 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1280 0 0 {name=Cwire_select2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l75 sig_type=std_logic lab=stage_sel2}
C {devices/lab_pin.sym} 500 1310 0 0 {name=l76 sig_type=std_logic lab=vss}
T {estimated wire, stage select into the bias} 530 1320 0 0 0.2 0.2 {}
