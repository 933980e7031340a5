v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -200 60 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=f0}
C {devices/ipin.sym} -200 180 0 0 {name=p4 lab=f1}
C {devices/ipin.sym} -200 240 0 0 {name=p5 lab=f2}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=f3}
C {devices/ipin.sym} -200 360 0 0 {name=p7 lab=f4}
C {devices/ipin.sym} -200 420 0 0 {name=p8 lab=f5}
C {devices/ipin.sym} -200 480 0 0 {name=p9 lab=f6}
C {devices/ipin.sym} -200 540 0 0 {name=p10 lab=f7}
C {devices/ipin.sym} -200 600 0 0 {name=p11 lab=f0_b}
C {devices/ipin.sym} -200 660 0 0 {name=p12 lab=f1_b}
C {devices/ipin.sym} -200 720 0 0 {name=p13 lab=f2_b}
C {devices/ipin.sym} -200 780 0 0 {name=p14 lab=f3_b}
C {devices/ipin.sym} -200 840 0 0 {name=p15 lab=f4_b}
C {devices/ipin.sym} -200 900 0 0 {name=p16 lab=f5_b}
C {devices/ipin.sym} -200 960 0 0 {name=p17 lab=f6_b}
C {devices/ipin.sym} -200 1020 0 0 {name=p18 lab=f7_b}
C {devices/ipin.sym} -200 1080 0 0 {name=p19 lab=bias_n}
C {devices/ipin.sym} -200 1140 0 0 {name=p20 lab=bias_p}
C {devices/iopin.sym} -200 1200 0 0 {name=p21 lab=vdco}
C {devices/iopin.sym} -200 1260 0 0 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=Minput_p l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 150 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 120 2 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 120 0 0 {name=l4 sig_type=std_logic lab=vdco}
T {carries the full-scale leg current with little loss, minimum length for least input load} 300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=Minput_n l=0.13u w=7.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 90 0 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 640 150 0 0 {name=l6 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 600 120 2 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 640 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {carries the full-scale leg current with little loss, minimum length for least input load} 720 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=Mswitch_n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l9 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l10 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} 1020 120 2 0 {name=l11 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l12 sig_type=std_logic lab=vss}
T {bit 0 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 120 0 0 {name=Msink0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 90 0 0 {name=l13 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 120 2 0 {name=l15 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l16 sig_type=std_logic lab=vss}
T {bit 0 unit current source, mirrored from the bias diode} 1560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=Mswitch_p0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 0 {name=l17 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 370 0 0 {name=l18 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} 180 340 2 0 {name=l19 sig_type=std_logic lab=f0_b}
C {devices/lab_pin.sym} 220 340 0 0 {name=l20 sig_type=std_logic lab=vdco}
T {bit 0 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 340 0 0 {name=Msource0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 310 0 0 {name=l21 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 640 370 0 0 {name=l22 sig_type=std_logic lab=source0}
C {devices/lab_pin.sym} 600 340 2 0 {name=l23 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 640 340 0 0 {name=l24 sig_type=std_logic lab=vdco}
T {bit 0 unit current source, mirrored from the bias diode} 720 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 340 0 0 {name=Mswitch_n1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 310 0 0 {name=l25 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l26 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 1020 340 2 0 {name=l27 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1060 340 0 0 {name=l28 sig_type=std_logic lab=vss}
T {bit 1 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 1140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 340 0 0 {name=Msink1 l=0.5u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 310 0 0 {name=l29 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 340 2 0 {name=l31 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1480 340 0 0 {name=l32 sig_type=std_logic lab=vss}
T {bit 1 unit current source, mirrored from the bias diode} 1560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=Mswitch_p1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 0 {name=l33 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 590 0 0 {name=l34 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 180 560 2 0 {name=l35 sig_type=std_logic lab=f1_b}
C {devices/lab_pin.sym} 220 560 0 0 {name=l36 sig_type=std_logic lab=vdco}
T {bit 1 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 300 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 560 0 0 {name=Msource1 l=0.5u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 530 0 0 {name=l37 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 640 590 0 0 {name=l38 sig_type=std_logic lab=source1}
C {devices/lab_pin.sym} 600 560 2 0 {name=l39 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 640 560 0 0 {name=l40 sig_type=std_logic lab=vdco}
T {bit 1 unit current source, mirrored from the bias diode} 720 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 560 0 0 {name=Mswitch_n2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 530 0 0 {name=l41 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1060 590 0 0 {name=l42 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1020 560 2 0 {name=l43 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1060 560 0 0 {name=l44 sig_type=std_logic lab=vss}
T {bit 2 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 1140 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 560 0 0 {name=Msink2 l=0.5u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 530 0 0 {name=l45 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1480 590 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 560 2 0 {name=l47 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1480 560 0 0 {name=l48 sig_type=std_logic lab=vss}
T {bit 2 unit current source, mirrored from the bias diode} 1560 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=Mswitch_p2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l49 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 810 0 0 {name=l50 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 180 780 2 0 {name=l51 sig_type=std_logic lab=f2_b}
C {devices/lab_pin.sym} 220 780 0 0 {name=l52 sig_type=std_logic lab=vdco}
T {bit 2 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 780 0 0 {name=Msource2 l=0.5u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 0 {name=l53 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 640 810 0 0 {name=l54 sig_type=std_logic lab=source2}
C {devices/lab_pin.sym} 600 780 2 0 {name=l55 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 640 780 0 0 {name=l56 sig_type=std_logic lab=vdco}
T {bit 2 unit current source, mirrored from the bias diode} 720 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=Mswitch_n3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l57 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l58 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 1020 780 2 0 {name=l59 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l60 sig_type=std_logic lab=vss}
T {bit 3 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 1140 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=Msink3 l=0.5u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l61 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 1480 810 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 780 2 0 {name=l63 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l64 sig_type=std_logic lab=vss}
T {bit 3 unit current source, mirrored from the bias diode} 1560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=Mswitch_p3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l65 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l66 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 180 1000 2 0 {name=l67 sig_type=std_logic lab=f3_b}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l68 sig_type=std_logic lab=vdco}
T {bit 3 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 300 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=Msource3 l=0.5u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 0 {name=l69 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l70 sig_type=std_logic lab=source3}
C {devices/lab_pin.sym} 600 1000 2 0 {name=l71 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l72 sig_type=std_logic lab=vdco}
T {bit 3 unit current source, mirrored from the bias diode} 720 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=Mswitch_n4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l73 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l74 sig_type=std_logic lab=sink4}
C {devices/lab_pin.sym} 1020 1000 2 0 {name=l75 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l76 sig_type=std_logic lab=vss}
T {bit 4 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 1140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1000 0 0 {name=Msink4 l=0.5u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 970 0 0 {name=l77 sig_type=std_logic lab=sink4}
C {devices/lab_pin.sym} 1480 1030 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1000 2 0 {name=l79 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
T {bit 4 unit current source, mirrored from the bias diode} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1220 0 0 {name=Mswitch_p4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1190 0 0 {name=l81 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l82 sig_type=std_logic lab=source4}
C {devices/lab_pin.sym} 180 1220 2 0 {name=l83 sig_type=std_logic lab=f4_b}
C {devices/lab_pin.sym} 220 1220 0 0 {name=l84 sig_type=std_logic lab=vdco}
T {bit 4 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 300 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1220 0 0 {name=Msource4 l=0.5u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 1190 0 0 {name=l85 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 640 1250 0 0 {name=l86 sig_type=std_logic lab=source4}
C {devices/lab_pin.sym} 600 1220 2 0 {name=l87 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 640 1220 0 0 {name=l88 sig_type=std_logic lab=vdco}
T {bit 4 unit current source, mirrored from the bias diode} 720 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1220 0 0 {name=Mswitch_n5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1190 0 0 {name=l89 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l90 sig_type=std_logic lab=sink5}
C {devices/lab_pin.sym} 1020 1220 2 0 {name=l91 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 1060 1220 0 0 {name=l92 sig_type=std_logic lab=vss}
T {bit 5 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 1140 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1220 0 0 {name=Msink5 l=0.5u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1190 0 0 {name=l93 sig_type=std_logic lab=sink5}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1220 2 0 {name=l95 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1480 1220 0 0 {name=l96 sig_type=std_logic lab=vss}
T {bit 5 unit current source, mirrored from the bias diode} 1560 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1440 0 0 {name=Mswitch_p5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1410 0 0 {name=l97 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l98 sig_type=std_logic lab=source5}
C {devices/lab_pin.sym} 180 1440 2 0 {name=l99 sig_type=std_logic lab=f5_b}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l100 sig_type=std_logic lab=vdco}
T {bit 5 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 300 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1440 0 0 {name=Msource5 l=0.5u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l101 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l102 sig_type=std_logic lab=source5}
C {devices/lab_pin.sym} 600 1440 2 0 {name=l103 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l104 sig_type=std_logic lab=vdco}
T {bit 5 unit current source, mirrored from the bias diode} 720 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=Mswitch_n6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1410 0 0 {name=l105 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l106 sig_type=std_logic lab=sink6}
C {devices/lab_pin.sym} 1020 1440 2 0 {name=l107 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l108 sig_type=std_logic lab=vss}
T {bit 6 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 1140 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1440 0 0 {name=Msink6 l=0.5u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1410 0 0 {name=l109 sig_type=std_logic lab=sink6}
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1440 2 0 {name=l111 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l112 sig_type=std_logic lab=vss}
T {bit 6 unit current source, mirrored from the bias diode} 1560 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1660 0 0 {name=Mswitch_p6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l113 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 1690 0 0 {name=l114 sig_type=std_logic lab=source6}
C {devices/lab_pin.sym} 180 1660 2 0 {name=l115 sig_type=std_logic lab=f6_b}
C {devices/lab_pin.sym} 220 1660 0 0 {name=l116 sig_type=std_logic lab=vdco}
T {bit 6 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 300 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1660 0 0 {name=Msource6 l=0.5u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l117 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 640 1690 0 0 {name=l118 sig_type=std_logic lab=source6}
C {devices/lab_pin.sym} 600 1660 2 0 {name=l119 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 640 1660 0 0 {name=l120 sig_type=std_logic lab=vdco}
T {bit 6 unit current source, mirrored from the bias diode} 720 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1660 0 0 {name=Mswitch_n7 l=0.13u w=0.3u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l121 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1060 1690 0 0 {name=l122 sig_type=std_logic lab=sink7}
C {devices/lab_pin.sym} 1020 1660 2 0 {name=l123 sig_type=std_logic lab=f7}
C {devices/lab_pin.sym} 1060 1660 0 0 {name=l124 sig_type=std_logic lab=vss}
T {bit 7 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 1140 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1660 0 0 {name=Msink7 l=0.5u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=l125 sig_type=std_logic lab=sink7}
C {devices/lab_pin.sym} 1480 1690 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1660 2 0 {name=l127 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1480 1660 0 0 {name=l128 sig_type=std_logic lab=vss}
T {bit 7 unit current source, mirrored from the bias diode} 1560 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1880 0 0 {name=Mswitch_p7 l=0.13u w=0.3u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1850 0 0 {name=l129 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 1910 0 0 {name=l130 sig_type=std_logic lab=source7}
C {devices/lab_pin.sym} 180 1880 2 0 {name=l131 sig_type=std_logic lab=f7_b}
C {devices/lab_pin.sym} 220 1880 0 0 {name=l132 sig_type=std_logic lab=vdco}
T {bit 7 switch, unit copies twice as wide as the source, so the leg is not switch-limited} 300 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1880 0 0 {name=Msource7 l=0.5u w=0.15u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 1850 0 0 {name=l133 sig_type=std_logic lab=vdco}
C {devices/lab_pin.sym} 640 1910 0 0 {name=l134 sig_type=std_logic lab=source7}
C {devices/lab_pin.sym} 600 1880 2 0 {name=l135 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 640 1880 0 0 {name=l136 sig_type=std_logic lab=vdco}
T {bit 7 unit current source, mirrored from the bias diode} 720 1920 0 0 0.2 0.2 {}
