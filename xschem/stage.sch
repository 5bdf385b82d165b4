v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -560 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=g0}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=g1}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=g2}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=g3}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=g4}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=g5}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=g6}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=g7}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=g8}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vss}
T {Starved inverting stage (tuned-cell half). Order vdd -> 9 switch banks -> x -> MP1 -> out: MP1 on top of the} -400 -800 0 0 0.2 0.2 {}
T {switches would leave the switch channels swinging at x each cycle (MP1 must recharge them: extra power, and} -400 -780 0 0 0.2 0.2 {}
T {transit delay growing with N); with MP1 at out, x stays near vdd and the bank recharges it between edges.} -400 -760 0 0 0.2 0.2 {}
T {Unit switch W=0.15u L=1.4u (about 3.8 uA at 0.6 V, tt; 5.2 uA at L=1u, 2.7 uA at L=2u). L set with the node cap so that four cells span} -400 -740 0 0 0.2 0.2 {}
T {D(368,slow) ~2.1 ns .. D(48,fast) ~5.3 ns; longer L stores more channel charge at x (memory between edges).} -400 -720 0 0 0.2 0.2 {}
T {Every weight is built from the same unit; banks wider than 16 units are split into 16-unit instances (R4: the kit} -400 -700 0 0 0.2 0.2 {}
T {draws W/L errors per instance). g* are active low. Junction areas: the kit model's pre-layout estimate (as=0).} -400 -680 0 0 0.2 0.2 {}
T {Open issue: with the cell delay above ~0.2 T the unfinished ramps make rise and fall delays differ and a line} -400 -660 0 0 0.2 0.2 {}
T {loses its pulses before the cell reaches T/4 (see the line bench); the fix is not in this version.} -400 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS0_0 l=1.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=g0}
C {lab_pin.sym} 20 0 0 1 {name=l17 lab=vdd}
T {bank g0: 1 unit(s) = 1 x m=1} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MS1_0 l=1.4u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 140 30 0 1 {name=l19 lab=x}
C {lab_pin.sym} 100 0 0 0 {name=l20 lab=g1}
C {lab_pin.sym} 140 0 0 1 {name=l21 lab=vdd}
T {bank g1: 2 unit(s) = 1 x m=2} 120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MS2_0 l=1.4u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 260 30 0 1 {name=l23 lab=x}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=g2}
C {lab_pin.sym} 260 0 0 1 {name=l25 lab=vdd}
T {bank g2: 4 unit(s) = 1 x m=4} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MS3_0 l=1.4u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 380 30 0 1 {name=l27 lab=x}
C {lab_pin.sym} 340 0 0 0 {name=l28 lab=g3}
C {lab_pin.sym} 380 0 0 1 {name=l29 lab=vdd}
T {bank g3: 8 unit(s) = 1 x m=8} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MS4_0 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 500 30 0 1 {name=l31 lab=x}
C {lab_pin.sym} 460 0 0 0 {name=l32 lab=g4}
C {lab_pin.sym} 500 0 0 1 {name=l33 lab=vdd}
T {bank g4: 16 unit(s) = 1 x m=16} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MS5_0 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=g5}
C {lab_pin.sym} 620 0 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MS5_1 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 740 30 0 1 {name=l39 lab=x}
C {lab_pin.sym} 700 0 0 0 {name=l40 lab=g5}
C {lab_pin.sym} 740 0 0 1 {name=l41 lab=vdd}
T {bank g5: 32 unit(s) = 2 x m=16} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MS6_0 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l43 lab=x}
C {lab_pin.sym} 820 0 0 0 {name=l44 lab=g6}
C {lab_pin.sym} 860 0 0 1 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MS6_1 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 980 30 0 1 {name=l47 lab=x}
C {lab_pin.sym} 940 0 0 0 {name=l48 lab=g6}
C {lab_pin.sym} 980 0 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MS6_2 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1100 30 0 1 {name=l51 lab=x}
C {lab_pin.sym} 1060 0 0 0 {name=l52 lab=g6}
C {lab_pin.sym} 1100 0 0 1 {name=l53 lab=vdd}
T {bank g6: 48 unit(s) = 3 x m=16} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MS7_0 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=x}
C {lab_pin.sym} 1180 0 0 0 {name=l56 lab=g7}
C {lab_pin.sym} 1220 0 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MS7_1 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1340 30 0 1 {name=l59 lab=x}
C {lab_pin.sym} 1300 0 0 0 {name=l60 lab=g7}
C {lab_pin.sym} 1340 0 0 1 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MS7_2 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1460 30 0 1 {name=l63 lab=x}
C {lab_pin.sym} 1420 0 0 0 {name=l64 lab=g7}
C {lab_pin.sym} 1460 0 0 1 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MS7_3 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1580 30 0 1 {name=l67 lab=x}
C {lab_pin.sym} 1540 0 0 0 {name=l68 lab=g7}
C {lab_pin.sym} 1580 0 0 1 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MS7_4 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=l71 lab=x}
C {lab_pin.sym} 1660 0 0 0 {name=l72 lab=g7}
C {lab_pin.sym} 1700 0 0 1 {name=l73 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS7_5 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l75 lab=x}
C {lab_pin.sym} 1780 0 0 0 {name=l76 lab=g7}
C {lab_pin.sym} 1820 0 0 1 {name=l77 lab=vdd}
T {bank g7: 96 unit(s) = 6 x m=16} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MS8_0 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1940 30 0 1 {name=l79 lab=x}
C {lab_pin.sym} 1900 0 0 0 {name=l80 lab=g8}
C {lab_pin.sym} 1940 0 0 1 {name=l81 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=MS8_1 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2060 30 0 1 {name=l83 lab=x}
C {lab_pin.sym} 2020 0 0 0 {name=l84 lab=g8}
C {lab_pin.sym} 2060 0 0 1 {name=l85 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MS8_2 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 2180 30 0 1 {name=l87 lab=x}
C {lab_pin.sym} 2140 0 0 0 {name=l88 lab=g8}
C {lab_pin.sym} 2180 0 0 1 {name=l89 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 0 0 0 {name=MS8_3 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2300 30 0 1 {name=l91 lab=x}
C {lab_pin.sym} 2260 0 0 0 {name=l92 lab=g8}
C {lab_pin.sym} 2300 0 0 1 {name=l93 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MS8_4 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l95 lab=x}
C {lab_pin.sym} 2380 0 0 0 {name=l96 lab=g8}
C {lab_pin.sym} 2420 0 0 1 {name=l97 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MS8_5 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2540 30 0 1 {name=l99 lab=x}
C {lab_pin.sym} 2500 0 0 0 {name=l100 lab=g8}
C {lab_pin.sym} 2540 0 0 1 {name=l101 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 0 0 {name=MS8_6 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2660 30 0 1 {name=l103 lab=x}
C {lab_pin.sym} 2620 0 0 0 {name=l104 lab=g8}
C {lab_pin.sym} 2660 0 0 1 {name=l105 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 0 0 0 {name=MS8_7 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -30 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 2780 30 0 1 {name=l107 lab=x}
C {lab_pin.sym} 2740 0 0 0 {name=l108 lab=g8}
C {lab_pin.sym} 2780 0 0 1 {name=l109 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MS8_8 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 2900 30 0 1 {name=l111 lab=x}
C {lab_pin.sym} 2860 0 0 0 {name=l112 lab=g8}
C {lab_pin.sym} 2900 0 0 1 {name=l113 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MS8_9 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l115 lab=x}
C {lab_pin.sym} 2980 0 0 0 {name=l116 lab=g8}
C {lab_pin.sym} 3020 0 0 1 {name=l117 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MS8_10 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 3140 30 0 1 {name=l119 lab=x}
C {lab_pin.sym} 3100 0 0 0 {name=l120 lab=g8}
C {lab_pin.sym} 3140 0 0 1 {name=l121 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 0 0 0 {name=MS8_11 l=1.4u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3260 30 0 1 {name=l123 lab=x}
C {lab_pin.sym} 3220 0 0 0 {name=l124 lab=g8}
C {lab_pin.sym} 3260 0 0 1 {name=l125 lab=vdd}
T {bank g8: 192 unit(s) = 12 x m=16} 1920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l126 lab=x}
C {lab_pin.sym} 20 330 0 1 {name=l127 lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l128 lab=f2}
C {lab_pin.sym} 20 300 0 1 {name=l129 lab=vdd}
T {MP1 20u/0.13u: sharp-driven by f2, passes the bank's current (1.6 mA at N=399, tt) with little drop} 60 260 0 0 0.2 0.2 {}
T {and no fight with MN1, since both gates switch together} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l130 lab=out}
C {lab_pin.sym} 20 530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l132 lab=f2}
C {lab_pin.sym} 20 500 0 1 {name=l133 lab=vss}
T {MN1 20u/0.13u: the sharp pull-down of the ~0.4 pF node (about 60 ps), driven by f2} 60 460 0 0 0.2 0.2 {}
T {(the receiving device is now F1's NMOS, below)} 60 480 0 0 0.2 0.2 {}
T {} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l134 lab=out}
C {lab_pin.sym} 800 530 0 1 {name=l135 lab=vss}
T {C1 MIM 13x13 um (~256 fF): with MP1/MN1 drains, the next F1 and the sq and wire loads the node} 860 460 0 0 0.2 0.2 {}
T {holds ~0.4 pF; that sets the ramp (delay ~ C/N); power ~ C V^2 f, see the datasheet.} 860 480 0 0 0.2 0.2 {}
C {capa.sym} 1400 500 0 0 {name=cw_x m=1 value=5f}
C {lab_pin.sym} 1400 470 0 1 {name=l136 lab=x}
C {lab_pin.sym} 1400 530 0 1 {name=l137 lab=vss}
T {cw_x: wire estimate of the 28-drain x rail} 1460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=MF1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 1 {name=lf1 lab=f1}
C {lab_pin.sym} -420 500 0 0 {name=lf2 lab=in}
C {lab_pin.sym} -380 530 0 1 {name=lf3 lab=vss}
C {lab_pin.sym} -380 500 0 1 {name=lf4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MF1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=lf5 lab=vdd}
C {lab_pin.sym} -420 300 0 0 {name=lf6 lab=in}
C {lab_pin.sym} -380 330 0 1 {name=lf7 lab=f1}
C {lab_pin.sym} -380 300 0 1 {name=lf8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=MF2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 470 0 1 {name=lf9 lab=f2}
C {lab_pin.sym} -220 500 0 0 {name=lf10 lab=f1}
C {lab_pin.sym} -180 530 0 1 {name=lf11 lab=vss}
C {lab_pin.sym} -180 500 0 1 {name=lf12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MF2P l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=lf13 lab=vdd}
C {lab_pin.sym} -220 300 0 0 {name=lf14 lab=f1}
C {lab_pin.sym} -180 330 0 1 {name=lf15 lab=f2}
C {lab_pin.sym} -180 300 0 1 {name=lf16 lab=vdd}
T {Front end F1, F2: the stage's input is a small inverter pair, so MP1 and MN1 switch sharply and together.} -700 560 0 0 0.2 0.2 {}
T {Without it the slow ramp of the previous stage drove MP1 and MN1 directly: they fought, the ramps ended} -700 580 0 0 0.2 0.2 {}
T {short of the rail near T/4 a cell, rise and fall parted 40 to 100 ps a cell and pulses were lost at 400 MHz.} -700 600 0 0 0.2 0.2 {}
T {MF1N/MF1P 2u/2u min L: the receiving pair, trip ~0.5 V on the previous ramp; small so that the ramp node} -700 620 0 0 0.2 0.2 {}
T {stays the MIM's and its crowbar current stays small. MF2N/MF2P 6u/12u drive MP1+MN1 (~40 um of gate).} -700 640 0 0 0.2 0.2 {}
