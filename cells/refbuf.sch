v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=refin}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=ref}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=clk_ref}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l7 sig_type=std_logic lab=refin}
C {devices/lab_pin.sym} 220 130 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l9 sig_type=std_logic lab=vss}
T {schmitt stack, low threshold near 0.45 V} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 440 100 0 0 {name=l11 sig_type=std_logic lab=refin}
C {devices/lab_pin.sym} 480 130 0 0 {name=l12 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l13 sig_type=std_logic lab=vss}
T {schmitt stack} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 100 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 740 130 0 0 {name=l16 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 740 100 0 0 {name=l17 sig_type=std_logic lab=vss}
T {feedback sets the hysteresis} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 100 0 0 {name=l19 sig_type=std_logic lab=refin}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l20 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {schmitt stack, high threshold near 0.75 V} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l22 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l23 sig_type=std_logic lab=refin}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l24 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {schmitt stack} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l26 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {feedback sets the hysteresis} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l30 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 300 0 0 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 330 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l33 sig_type=std_logic lab=vss}
T {sharpens the edge, splits the two outputs} 140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 300 0 0 {name=l35 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 330 0 0 {name=l36 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 480 300 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {sharpens the edge, splits the two outputs} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l38 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 700 300 0 0 {name=l39 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 740 330 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 300 0 0 {name=l41 sig_type=std_logic lab=vss}
T {fanout of about 3} 660 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=MP5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 300 0 0 {name=l43 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l44 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {fanout of about 3} 920 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 300 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l46 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l47 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l49 sig_type=std_logic lab=vss}
T {ref edge near 30 ps into 3 gate loads and 10 fF, so the PFD sees ref as it sees div} 1180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l51 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l52 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {ref edge near 30 ps into 3 gate loads and 10 fF, so the PFD sees ref as it sees div} 1440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l54 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 180 500 0 0 {name=l55 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 530 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 500 0 0 {name=l57 sig_type=std_logic lab=vss}
T {fanout of about 3} 140 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 500 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 500 0 0 {name=l59 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 480 530 0 0 {name=l60 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 480 500 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {fanout of about 3} 400 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 0 {name=l62 sig_type=std_logic lab=clk_ref}
C {devices/lab_pin.sym} 700 500 0 0 {name=l63 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 740 530 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 500 0 0 {name=l65 sig_type=std_logic lab=vss}
T {a flop clock pin and 20 fF of route} 660 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 500 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 500 0 0 {name=l67 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l68 sig_type=std_logic lab=clk_ref}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {a flop clock pin and 20 fF of route} 920 545 0 0 0.2 0.2 {}
