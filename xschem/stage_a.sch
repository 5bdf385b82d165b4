v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------------} -400 -1000 0 0 0.25 0.25 {}
T {stage_a.sch  Tuned stage A: stage B with a smaller MN1} -400 -980 0 0 0.25 0.25 {}
T {------------------------------------------------------------------------------------------------} -400 -960 0 0 0.25 0.25 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=in}
C {opin.sym} -400 -860 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=nx}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=g0}
C {ipin.sym} -400 -740 0 0 {name=p5 lab=g1}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=g2}
C {ipin.sym} -400 -660 0 0 {name=p7 lab=g3}
C {ipin.sym} -400 -620 0 0 {name=p8 lab=g4}
C {ipin.sym} -400 -580 0 0 {name=p9 lab=g5}
C {ipin.sym} -400 -540 0 0 {name=p10 lab=g6}
C {ipin.sym} -400 -500 0 0 {name=p11 lab=g7}
C {ipin.sym} -400 -460 0 0 {name=p12 lab=g8}
C {ipin.sym} -400 -420 0 0 {name=p13 lab=vbp}
C {iopin.sym} -400 -380 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p15 lab=vss}
T {g0..g8 active low; vbp from the bias} -400 -460 0 0 0.2 0.2 {}
T {Unit gates stay on vbp: an off branch is isolated by its switch, and gate lines moved} -400 -430 0 0 0.2 0.2 {}
T {between vbp and vdd at a code change would kick vbp by tens of mV at every carry.} -400 -410 0 0 0.2 0.2 {}
T {unit sources: 0.15u/1.5u, at most 4 units an instance} 0 -260 0 0 0.25 0.25 {}
T {Long L keeps the unit in saturation near 0.3 uA (tt) with little channel-length modulation;} 0 -230 0 0 0.2 0.2 {}
T {The kit draws one W and L error an instance, 2.7 % of the current at W = 0.15 um: four units an} 0 -210 0 0 0.2 0.2 {}
T {instance at most keep the units near 2.6 ps of one cell's sigma at the typical lock code.} 0 -190 0 0 0.2 0.2 {}
T {switches: 0.07u x weight, minimum L} 0 240 0 0 0.25 0.25 {}
T {An on switch's channel charge is dumped on the node when MP1 opens and puts the trip on a crawl;} 0 270 0 0 0.2 0.2 {}
T {0.07u a weight cuts that charge by a third against 0.1u, while 0.05u with the node capacitor} 0 290 0 0 0.2 0.2 {}
T {held to the lock code moved rise against fall at fast to 20 ps.} 0 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU0 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=s0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=s0}
C {lab_pin.sym} 20 180 0 1 {name=l6 lab=y}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=g0}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {weight 1} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MU1 l=1.5u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 140 30 0 1 {name=l10 lab=s1}
C {lab_pin.sym} 100 0 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 140 0 0 1 {name=l12 lab=vdd}
T {2} 100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 150 0 0 {name=MS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 120 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 140 180 0 1 {name=l14 lab=y}
C {lab_pin.sym} 100 150 0 0 {name=l15 lab=g1}
C {lab_pin.sym} 140 150 0 1 {name=l16 lab=vdd}
T {weight 2} 120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MU2 l=1.5u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 260 30 0 1 {name=l18 lab=s2}
C {lab_pin.sym} 220 0 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 260 0 0 1 {name=l20 lab=vdd}
T {4} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 150 0 0 {name=MS2 l=0.13u w=0.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 120 0 1 {name=l21 lab=s2}
C {lab_pin.sym} 260 180 0 1 {name=l22 lab=y}
C {lab_pin.sym} 220 150 0 0 {name=l23 lab=g2}
C {lab_pin.sym} 260 150 0 1 {name=l24 lab=vdd}
T {weight 4} 240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MU3[1:0] l=1.5u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 30 0 1 {name=l26 lab=s3}
C {lab_pin.sym} 340 0 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 380 0 0 1 {name=l28 lab=vdd}
T {4 x 2} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 150 0 0 {name=MS3 l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 1 {name=l29 lab=s3}
C {lab_pin.sym} 380 180 0 1 {name=l30 lab=y}
C {lab_pin.sym} 340 150 0 0 {name=l31 lab=g3}
C {lab_pin.sym} 380 150 0 1 {name=l32 lab=vdd}
T {weight 8} 360 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MU4[3:0] l=1.5u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500 30 0 1 {name=l34 lab=s4}
C {lab_pin.sym} 460 0 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 500 0 0 1 {name=l36 lab=vdd}
T {4 x 4} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 150 0 0 {name=MS4 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 120 0 1 {name=l37 lab=s4}
C {lab_pin.sym} 500 180 0 1 {name=l38 lab=y}
C {lab_pin.sym} 460 150 0 0 {name=l39 lab=g4}
C {lab_pin.sym} 500 150 0 1 {name=l40 lab=vdd}
T {weight 16} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MU5[7:0] l=1.5u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l42 lab=s5}
C {lab_pin.sym} 580 0 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=vdd}
T {4 x 8} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 150 0 0 {name=MS5 l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 120 0 1 {name=l49 lab=s5}
C {lab_pin.sym} 680 180 0 1 {name=l50 lab=y}
C {lab_pin.sym} 640 150 0 0 {name=l51 lab=g5}
C {lab_pin.sym} 680 150 0 1 {name=l52 lab=vdd}
T {weight 32} 600 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MU6[11:0] l=1.5u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l54 lab=s6}
C {lab_pin.sym} 820 0 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 860 0 0 1 {name=l56 lab=vdd}
T {4 x 12} 820 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 150 0 0 {name=MS6 l=0.13u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 120 0 1 {name=l65 lab=s6}
C {lab_pin.sym} 980 180 0 1 {name=l66 lab=y}
C {lab_pin.sym} 940 150 0 0 {name=l67 lab=g6}
C {lab_pin.sym} 980 150 0 1 {name=l68 lab=vdd}
T {weight 48} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MU7[23:0] l=1.5u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l70 lab=s7}
C {lab_pin.sym} 1180 0 0 0 {name=l71 lab=vbp}
C {lab_pin.sym} 1220 0 0 1 {name=l72 lab=vdd}
T {4 x 24} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=MS7 l=0.13u w=6.72u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l93 lab=s7}
C {lab_pin.sym} 1520 180 0 1 {name=l94 lab=y}
C {lab_pin.sym} 1480 150 0 0 {name=l95 lab=g7}
C {lab_pin.sym} 1520 150 0 1 {name=l96 lab=vdd}
T {weight 96} 1200 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MU8[47:0] l=1.5u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1940 30 0 1 {name=l98 lab=s8}
C {lab_pin.sym} 1900 0 0 0 {name=l99 lab=vbp}
C {lab_pin.sym} 1940 0 0 1 {name=l100 lab=vdd}
T {4 x 48} 1900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 150 0 0 {name=MS8 l=0.13u w=13.44u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 120 0 1 {name=l145 lab=s8}
C {lab_pin.sym} 2600 180 0 1 {name=l146 lab=y}
C {lab_pin.sym} 2560 150 0 0 {name=l147 lab=g8}
C {lab_pin.sym} 2600 150 0 1 {name=l148 lab=vdd}
T {weight 192} 1920 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1 l=0.13u w=5.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l149 lab=y}
C {lab_pin.sym} 20 430 0 1 {name=l150 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l151 lab=in}
C {lab_pin.sym} 20 400 0 1 {name=l152 lab=vdd}
T {MP1: passes N=399 (about 150 uA at ff); out lies about 60 mV below y at stage B's trip (tt, N=181)} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN1 l=0.13u w=1.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l153 lab=out}
C {lab_pin.sym} 20 630 0 1 {name=l154 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l155 lab=in}
C {lab_pin.sym} 20 600 0 1 {name=l156 lab=vss}
T {MN1 smaller than stage B's: its slower fall adds to the rising edge what B's lag adds to the falling one} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPC l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 720 430 0 1 {name=l158 lab=y}
C {lab_pin.sym} 680 400 0 0 {name=l159 lab=nx}
C {lab_pin.sym} 720 400 0 1 {name=l160 lab=vdd}
T {completion: y and out to the rail once the next stage has switched} 760 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MC l=1.7u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 720 630 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 680 600 0 0 {name=l163 lab=out}
C {lab_pin.sym} 720 600 0 1 {name=l164 lab=vdd}
T {node capacitor: a MOS gate, tracks the devices; 1.7 um long holds the lock code with the smaller switches} 760 590 0 0 0.2 0.2 {}
C {capa.sym} 1400 400 0 0 {name=cw_y m=1 value=2f}
C {lab_pin.sym} 1400 370 0 1 {name=l165 lab=y}
C {lab_pin.sym} 1400 430 0 1 {name=l166 lab=vss}
T {y rail} 1460 390 0 0 0.2 0.2 {}
C {capa.sym} 1400 600 0 0 {name=cw_out m=1 value=5f}
C {lab_pin.sym} 1400 570 0 1 {name=l167 lab=out}
C {lab_pin.sym} 1400 630 0 1 {name=l168 lab=vss}
T {out wire} 1460 590 0 0 0.2 0.2 {}
