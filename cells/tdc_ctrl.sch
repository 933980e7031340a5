v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=start}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=stop}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=dco_clk}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=sclk}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=gclk}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=clr}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=load}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=loadb}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l11 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 180 100 0 0 {name=l12 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 220 130 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {light load on stop} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 100 0 0 {name=l16 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 480 130 0 0 {name=l17 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 480 100 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {light load on stop} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MN2 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l19 sig_type=std_logic lab=sclk}
C {devices/lab_pin.sym} 700 100 0 0 {name=l20 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 740 130 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 100 0 0 {name=l22 sig_type=std_logic lab=vss}
T {drives ten flop clocks and the route, its delay centres the code on the step} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MP2 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 100 0 0 {name=l24 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l25 sig_type=std_logic lab=sclk}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {drives ten flop clocks and the route, its delay centres the code on the step} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l27 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l28 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l30 sig_type=std_logic lab=vss}
T {the only load of the control on start} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l32 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l33 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {the only load of the control on start} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l35 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l36 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 220 330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=MPC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 300 0 0 {name=l40 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 480 330 0 0 {name=l41 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MNC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l43 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 700 300 0 0 {name=l44 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 740 330 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 660 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=MPC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 300 0 0 {name=l48 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l49 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 920 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 300 0 0 {name=MNC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l51 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l52 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 1180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MPC3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l56 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l57 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 1440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNC4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l59 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 180 500 0 0 {name=l60 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 220 530 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 500 0 0 {name=l62 sig_type=std_logic lab=vss}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 140 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 500 0 0 {name=MPC4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 500 0 0 {name=l64 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 480 530 0 0 {name=l65 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 480 500 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 400 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=MNC5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 0 {name=l67 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 700 500 0 0 {name=l68 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 740 530 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 500 0 0 {name=l70 sig_type=std_logic lab=vss}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 660 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 500 0 0 {name=MPC5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 500 0 0 {name=l72 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l73 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 920 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 500 0 0 {name=MNC6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l75 sig_type=std_logic lab=x6}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l76 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l78 sig_type=std_logic lab=vss}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 1180 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPC6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l80 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l81 sig_type=std_logic lab=x6}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 1440 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNC7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l83 sig_type=std_logic lab=x7}
C {devices/lab_pin.sym} 180 700 0 0 {name=l84 sig_type=std_logic lab=x6}
C {devices/lab_pin.sym} 220 730 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=l86 sig_type=std_logic lab=vss}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 140 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 700 0 0 {name=MPC7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 700 0 0 {name=l88 sig_type=std_logic lab=x6}
C {devices/lab_pin.sym} 480 730 0 0 {name=l89 sig_type=std_logic lab=x7}
C {devices/lab_pin.sym} 480 700 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 400 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 700 0 0 {name=MNC8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 0 {name=l91 sig_type=std_logic lab=x8}
C {devices/lab_pin.sym} 700 700 0 0 {name=l92 sig_type=std_logic lab=x7}
C {devices/lab_pin.sym} 740 730 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 700 0 0 {name=l94 sig_type=std_logic lab=vss}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 660 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 700 0 0 {name=MPC8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 700 0 0 {name=l96 sig_type=std_logic lab=x7}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l97 sig_type=std_logic lab=x8}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 920 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 700 0 0 {name=MNC9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 670 0 0 {name=l99 sig_type=std_logic lab=x9}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l100 sig_type=std_logic lab=x8}
C {devices/lab_pin.sym} 1260 730 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l102 sig_type=std_logic lab=vss}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 1180 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MPC9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l104 sig_type=std_logic lab=x8}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l105 sig_type=std_logic lab=x9}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 1440 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNC10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l107 sig_type=std_logic lab=x10}
C {devices/lab_pin.sym} 180 900 0 0 {name=l108 sig_type=std_logic lab=x9}
C {devices/lab_pin.sym} 220 930 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l110 sig_type=std_logic lab=vss}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 140 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 900 0 0 {name=MPC10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 870 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 900 0 0 {name=l112 sig_type=std_logic lab=x9}
C {devices/lab_pin.sym} 480 930 0 0 {name=l113 sig_type=std_logic lab=x10}
C {devices/lab_pin.sym} 480 900 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {delay chain, about 40 ps a stage, times the done reset, the clear and en} 400 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=MPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 900 0 0 {name=l116 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 740 930 0 0 {name=l117 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 740 900 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {done, nor latch set by stop and held reset while start is low} 660 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 900 0 0 {name=MPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l119 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 960 900 0 0 {name=l120 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l121 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {done, nor latch} 920 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 900 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 870 0 0 {name=l123 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l124 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1260 930 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l126 sig_type=std_logic lab=vss}
T {done, nor latch} 1180 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l127 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l128 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l130 sig_type=std_logic lab=vss}
T {done, nor latch} 1440 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MPC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l132 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l133 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {doneb, nor latch} 140 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1100 0 0 {name=MPD l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l135 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l136 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l137 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {doneb, nor latch} 400 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1100 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l139 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l140 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l142 sig_type=std_logic lab=vss}
T {doneb, nor latch} 660 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1100 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l143 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l144 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l146 sig_type=std_logic lab=vss}
T {doneb, nor latch} 920 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1100 0 0 {name=MPE l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1070 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l148 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l149 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {en, nor of x0, x10, stop and done} 1180 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MPX l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l151 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l152 sig_type=std_logic lab=x10}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l153 sig_type=std_logic lab=k10}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {en, four in series} 1440 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPF l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l155 sig_type=std_logic lab=k10}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l156 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l157 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {en falls with stop} 140 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1300 0 0 {name=MPG l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1270 0 0 {name=l159 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l160 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 480 1330 0 0 {name=l161 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {done keeps en low after the reset ends stop before start} 400 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l163 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l164 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l166 sig_type=std_logic lab=vss}
T {en, count while start is high} 660 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1300 0 0 {name=MNX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l167 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l168 sig_type=std_logic lab=x10}
C {devices/lab_pin.sym} 1000 1330 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1300 0 0 {name=l170 sig_type=std_logic lab=vss}
T {en opens only after the clear at start} 920 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1300 0 0 {name=MNF l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1270 0 0 {name=l171 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l172 sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 1260 1330 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l174 sig_type=std_logic lab=vss}
T {en falls with stop} 1180 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MNG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l175 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l176 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l178 sig_type=std_logic lab=vss}
T {done keeps en low after the reset ends stop before start} 1440 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l179 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l180 sig_type=std_logic lab=dco_clk}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l182 sig_type=std_logic lab=vss}
T {one gate load on the DCO clock} 140 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1500 0 0 {name=MPH l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1470 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l184 sig_type=std_logic lab=dco_clk}
C {devices/lab_pin.sym} 480 1530 0 0 {name=l185 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {one gate load on the DCO clock} 400 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1500 0 0 {name=MND2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l187 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l188 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l190 sig_type=std_logic lab=vss}
T {The count clock runs later than stop by more than the divider and PFD path, so the DCO edge that made the divided edge is never counted.} 660 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1500 0 0 {name=MPD2 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l192 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l193 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1000 1500 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {count clock delay} 920 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1500 0 0 {name=MND3 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1470 0 0 {name=l195 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l196 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1260 1530 0 0 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=l198 sig_type=std_logic lab=vss}
T {count clock delay} 1180 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MPD3 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l200 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l201 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l202 sig_type=std_logic lab=vdd}
T {count clock delay} 1440 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=MND4 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l203 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l204 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l206 sig_type=std_logic lab=vss}
T {count clock delay} 140 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1700 0 0 {name=MPD4 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1670 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1700 0 0 {name=l208 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 480 1730 0 0 {name=l209 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l210 sig_type=std_logic lab=vdd}
T {count clock delay} 400 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1700 0 0 {name=MND5 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1670 0 0 {name=l211 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l212 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 740 1730 0 0 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1700 0 0 {name=l214 sig_type=std_logic lab=vss}
T {count clock delay} 660 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1700 0 0 {name=MPD5 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 1700 0 0 {name=l216 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l217 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1000 1700 0 0 {name=l218 sig_type=std_logic lab=vdd}
T {count clock delay} 920 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1700 0 0 {name=MND6 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1670 0 0 {name=l219 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l220 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1260 1730 0 0 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1700 0 0 {name=l222 sig_type=std_logic lab=vss}
T {count clock delay} 1180 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1700 0 0 {name=MPD6 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1670 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l224 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1520 1730 0 0 {name=l225 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1520 1700 0 0 {name=l226 sig_type=std_logic lab=vdd}
T {count clock delay} 1440 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MND7 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1870 0 0 {name=l227 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l228 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l230 sig_type=std_logic lab=vss}
T {count clock delay} 140 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1900 0 0 {name=MPD7 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1870 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1900 0 0 {name=l232 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 480 1930 0 0 {name=l233 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 480 1900 0 0 {name=l234 sig_type=std_logic lab=vdd}
T {count clock delay} 400 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1900 0 0 {name=MND8 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1870 0 0 {name=l235 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l236 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 740 1930 0 0 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1900 0 0 {name=l238 sig_type=std_logic lab=vss}
T {count clock delay} 660 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1900 0 0 {name=MPD8 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 1900 0 0 {name=l240 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 1000 1930 0 0 {name=l241 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1000 1900 0 0 {name=l242 sig_type=std_logic lab=vdd}
T {count clock delay} 920 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1900 0 0 {name=MND9 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1870 0 0 {name=l243 sig_type=std_logic lab=d9}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l244 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1260 1930 0 0 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1900 0 0 {name=l246 sig_type=std_logic lab=vss}
T {count clock delay} 1180 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=MPD9 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l248 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l249 sig_type=std_logic lab=d9}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=l250 sig_type=std_logic lab=vdd}
T {count clock delay} 1440 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MND10 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l251 sig_type=std_logic lab=d10}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l252 sig_type=std_logic lab=d9}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l253 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l254 sig_type=std_logic lab=vss}
T {count clock delay} 140 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2100 0 0 {name=MPD10 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 2070 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2100 0 0 {name=l256 sig_type=std_logic lab=d9}
C {devices/lab_pin.sym} 480 2130 0 0 {name=l257 sig_type=std_logic lab=d10}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l258 sig_type=std_logic lab=vdd}
T {count clock delay} 400 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2100 0 0 {name=MND11 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2070 0 0 {name=l259 sig_type=std_logic lab=d11}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l260 sig_type=std_logic lab=d10}
C {devices/lab_pin.sym} 740 2130 0 0 {name=l261 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2100 0 0 {name=l262 sig_type=std_logic lab=vss}
T {count clock delay} 660 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2100 0 0 {name=MPD11 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 2070 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 2100 0 0 {name=l264 sig_type=std_logic lab=d10}
C {devices/lab_pin.sym} 1000 2130 0 0 {name=l265 sig_type=std_logic lab=d11}
C {devices/lab_pin.sym} 1000 2100 0 0 {name=l266 sig_type=std_logic lab=vdd}
T {count clock delay} 920 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2100 0 0 {name=MND12 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 2070 0 0 {name=l267 sig_type=std_logic lab=d12}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l268 sig_type=std_logic lab=d11}
C {devices/lab_pin.sym} 1260 2130 0 0 {name=l269 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 2100 0 0 {name=l270 sig_type=std_logic lab=vss}
T {count clock delay} 1180 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=MPD12 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l272 sig_type=std_logic lab=d11}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l273 sig_type=std_logic lab=d12}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l274 sig_type=std_logic lab=vdd}
T {count clock delay} 1440 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=MND13 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l275 sig_type=std_logic lab=d13}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l276 sig_type=std_logic lab=d12}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l277 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l278 sig_type=std_logic lab=vss}
T {count clock delay} 140 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2300 0 0 {name=MPD13 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 2270 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2300 0 0 {name=l280 sig_type=std_logic lab=d12}
C {devices/lab_pin.sym} 480 2330 0 0 {name=l281 sig_type=std_logic lab=d13}
C {devices/lab_pin.sym} 480 2300 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {count clock delay} 400 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2300 0 0 {name=MND14 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2270 0 0 {name=l283 sig_type=std_logic lab=d14}
C {devices/lab_pin.sym} 700 2300 0 0 {name=l284 sig_type=std_logic lab=d13}
C {devices/lab_pin.sym} 740 2330 0 0 {name=l285 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2300 0 0 {name=l286 sig_type=std_logic lab=vss}
T {count clock delay} 660 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2300 0 0 {name=MPD14 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 2270 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 2300 0 0 {name=l288 sig_type=std_logic lab=d13}
C {devices/lab_pin.sym} 1000 2330 0 0 {name=l289 sig_type=std_logic lab=d14}
C {devices/lab_pin.sym} 1000 2300 0 0 {name=l290 sig_type=std_logic lab=vdd}
T {count clock delay} 920 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2300 0 0 {name=MNDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 2270 0 0 {name=l291 sig_type=std_logic lab=dcb}
C {devices/lab_pin.sym} 1220 2300 0 0 {name=l292 sig_type=std_logic lab=d14}
C {devices/lab_pin.sym} 1260 2330 0 0 {name=l293 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 2300 0 0 {name=l294 sig_type=std_logic lab=vss}
T {count clock, inverted} 1180 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2300 0 0 {name=MPDB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2270 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 2300 0 0 {name=l296 sig_type=std_logic lab=d14}
C {devices/lab_pin.sym} 1520 2330 0 0 {name=l297 sig_type=std_logic lab=dcb}
C {devices/lab_pin.sym} 1520 2300 0 0 {name=l298 sig_type=std_logic lab=vdd}
T {count clock, inverted} 1440 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2500 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2470 0 0 {name=l299 sig_type=std_logic lab=dck}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l300 sig_type=std_logic lab=dcb}
C {devices/lab_pin.sym} 220 2530 0 0 {name=l301 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2500 0 0 {name=l302 sig_type=std_logic lab=vss}
T {true phase for the gate latch} 140 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2500 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 2470 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2500 0 0 {name=l304 sig_type=std_logic lab=dcb}
C {devices/lab_pin.sym} 480 2530 0 0 {name=l305 sig_type=std_logic lab=dck}
C {devices/lab_pin.sym} 480 2500 0 0 {name=l306 sig_type=std_logic lab=vdd}
T {true phase for the gate latch} 400 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2500 0 0 {name=MPJ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2470 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 2500 0 0 {name=l308 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 2530 0 0 {name=l309 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 740 2500 0 0 {name=l310 sig_type=std_logic lab=vdd}
T {gate latch input, sized to settle well before the delayed clock closes it} 660 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2500 0 0 {name=MPK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 2470 0 0 {name=l311 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 960 2500 0 0 {name=l312 sig_type=std_logic lab=dck}
C {devices/lab_pin.sym} 1000 2530 0 0 {name=l313 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1000 2500 0 0 {name=l314 sig_type=std_logic lab=vdd}
T {gate latch input, open while dco_clk is low} 920 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2500 0 0 {name=MNJ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 2470 0 0 {name=l315 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l316 sig_type=std_logic lab=dcb}
C {devices/lab_pin.sym} 1260 2530 0 0 {name=l317 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1260 2500 0 0 {name=l318 sig_type=std_logic lab=vss}
T {gate latch input, open while dco_clk is low} 1180 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2500 0 0 {name=MNK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2470 0 0 {name=l319 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1480 2500 0 0 {name=l320 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 2530 0 0 {name=l321 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 2500 0 0 {name=l322 sig_type=std_logic lab=vss}
T {gate latch input, open while dco_clk is low} 1440 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 0 {name=l323 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l324 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 220 2730 0 0 {name=l325 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l326 sig_type=std_logic lab=vss}
T {gate latch storage} 140 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2700 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 2670 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2700 0 0 {name=l328 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 480 2730 0 0 {name=l329 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l330 sig_type=std_logic lab=vdd}
T {gate latch storage} 400 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2700 0 0 {name=MPM l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2670 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l332 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 740 2730 0 0 {name=l333 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 740 2700 0 0 {name=l334 sig_type=std_logic lab=vdd}
T {weak gate latch keeper} 660 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2700 0 0 {name=MPN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 2670 0 0 {name=l335 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 960 2700 0 0 {name=l336 sig_type=std_logic lab=dcb}
C {devices/lab_pin.sym} 1000 2730 0 0 {name=l337 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1000 2700 0 0 {name=l338 sig_type=std_logic lab=vdd}
T {weak gate latch keeper} 920 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2700 0 0 {name=MNM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 2670 0 0 {name=l339 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l340 sig_type=std_logic lab=dck}
C {devices/lab_pin.sym} 1260 2730 0 0 {name=l341 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1260 2700 0 0 {name=l342 sig_type=std_logic lab=vss}
T {weak gate latch keeper} 1180 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2700 0 0 {name=MNN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2670 0 0 {name=l343 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l344 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 1520 2730 0 0 {name=l345 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 2700 0 0 {name=l346 sig_type=std_logic lab=vss}
T {weak gate latch keeper} 1440 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2900 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2870 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l348 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 220 2930 0 0 {name=l349 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 220 2900 0 0 {name=l350 sig_type=std_logic lab=vdd}
T {gclk, nor of eb and dcb, drives the first count bit} 140 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2900 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 2870 0 0 {name=l351 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 440 2900 0 0 {name=l352 sig_type=std_logic lab=dcb}
C {devices/lab_pin.sym} 480 2930 0 0 {name=l353 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 480 2900 0 0 {name=l354 sig_type=std_logic lab=vdd}
T {gclk, nor of eb and dcb, drives the first count bit} 400 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2900 0 0 {name=MNO l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2870 0 0 {name=l355 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 700 2900 0 0 {name=l356 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 740 2930 0 0 {name=l357 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2900 0 0 {name=l358 sig_type=std_logic lab=vss}
T {gclk, nor of eb and dcb} 660 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2900 0 0 {name=MNP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 2870 0 0 {name=l359 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 960 2900 0 0 {name=l360 sig_type=std_logic lab=dcb}
C {devices/lab_pin.sym} 1000 2930 0 0 {name=l361 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 2900 0 0 {name=l362 sig_type=std_logic lab=vss}
T {gclk, nor of eb and dcb} 920 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2900 0 0 {name=MPS l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 2870 0 0 {name=l363 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 2900 0 0 {name=l364 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 1260 2930 0 0 {name=l365 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 1260 2900 0 0 {name=l366 sig_type=std_logic lab=vdd}
T {load window, open from stop until start falls} 1180 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2900 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2870 0 0 {name=l367 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 1480 2900 0 0 {name=l368 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 1520 2930 0 0 {name=l369 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 2900 0 0 {name=l370 sig_type=std_logic lab=vss}
T {load window, open from stop until start falls} 1440 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3100 0 0 {name=MNU l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3070 0 0 {name=l371 sig_type=std_logic lab=loadb}
C {devices/lab_pin.sym} 180 3100 0 0 {name=l372 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 220 3130 0 0 {name=l373 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 3100 0 0 {name=l374 sig_type=std_logic lab=vss}
T {drives fourteen latch enables and the route} 140 3145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 3100 0 0 {name=MPU l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 3070 0 0 {name=l375 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 3100 0 0 {name=l376 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 480 3130 0 0 {name=l377 sig_type=std_logic lab=loadb}
C {devices/lab_pin.sym} 480 3100 0 0 {name=l378 sig_type=std_logic lab=vdd}
T {drives fourteen latch enables and the route} 400 3145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3100 0 0 {name=MNV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 3070 0 0 {name=l379 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 700 3100 0 0 {name=l380 sig_type=std_logic lab=loadb}
C {devices/lab_pin.sym} 740 3130 0 0 {name=l381 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 3100 0 0 {name=l382 sig_type=std_logic lab=vss}
T {drives fourteen latch enables and the route} 660 3145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 3100 0 0 {name=MPV l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 3070 0 0 {name=l383 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 3100 0 0 {name=l384 sig_type=std_logic lab=loadb}
C {devices/lab_pin.sym} 1000 3130 0 0 {name=l385 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 1000 3100 0 0 {name=l386 sig_type=std_logic lab=vdd}
T {drives fourteen latch enables and the route} 920 3145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3100 0 0 {name=MP10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 3070 0 0 {name=l387 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 3100 0 0 {name=l388 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1260 3130 0 0 {name=l389 sig_type=std_logic lab=k7}
C {devices/lab_pin.sym} 1260 3100 0 0 {name=l390 sig_type=std_logic lab=vdd}
T {clear pulse, nor of x0 and x5} 1180 3145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3100 0 0 {name=MP11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3070 0 0 {name=l391 sig_type=std_logic lab=k7}
C {devices/lab_pin.sym} 1480 3100 0 0 {name=l392 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1520 3130 0 0 {name=l393 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1520 3100 0 0 {name=l394 sig_type=std_logic lab=vdd}
T {The count is cleared as start rises, so a count left from power-up is never read.} 1440 3145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=MN10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3270 0 0 {name=l395 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l396 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 220 3330 0 0 {name=l397 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 3300 0 0 {name=l398 sig_type=std_logic lab=vss}
T {clear pulse} 140 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3300 0 0 {name=MN11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 3270 0 0 {name=l399 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 440 3300 0 0 {name=l400 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 480 3330 0 0 {name=l401 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 3300 0 0 {name=l402 sig_type=std_logic lab=vss}
T {clear pulse} 400 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3300 0 0 {name=MNCB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 3270 0 0 {name=l403 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 700 3300 0 0 {name=l404 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 740 3330 0 0 {name=l405 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 3300 0 0 {name=l406 sig_type=std_logic lab=vss}
T {clear buffer} 660 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 3300 0 0 {name=MPCB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 3270 0 0 {name=l407 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 3300 0 0 {name=l408 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1000 3330 0 0 {name=l409 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 1000 3300 0 0 {name=l410 sig_type=std_logic lab=vdd}
T {clear buffer} 920 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3300 0 0 {name=MNCL l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 3270 0 0 {name=l411 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1220 3300 0 0 {name=l412 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 1260 3330 0 0 {name=l413 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 3300 0 0 {name=l414 sig_type=std_logic lab=vss}
T {clr drives five count bits} 1180 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3300 0 0 {name=MPCL l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3270 0 0 {name=l415 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 3300 0 0 {name=l416 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 1520 3330 0 0 {name=l417 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1520 3300 0 0 {name=l418 sig_type=std_logic lab=vdd}
T {clr drives five count bits} 1440 3345 0 0 0.2 0.2 {}
