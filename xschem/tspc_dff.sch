v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------} -400 -320 0 0 0.3 0.3 {}
T {tspc_dff.sch  TSPC flip-flop, rising edge, inverted output} -400 -290 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------------------} -400 -260 0 0 0.3 0.3 {}
T {dynamic: clocked at 100 to 400 MHz only (longest hold 5 ns)} -400 -220 0 0 0.2 0.2 {}
T {junction areas: kit model pre-layout estimate (as=0 default); L = 0.13u throughout} -400 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p100 lab=d}
C {ipin.sym} -400 40 0 0 {name=p101 lab=ck}
C {opin.sym} -400 80 0 0 {name=p102 lab=qb}
C {iopin.sym} -400 120 0 0 {name=p103 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {stage 1: x = not d while ck low} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=n1}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=x}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l8 lab=x}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=d}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l11 lab=vss}
T {narrow: in a toggle d rises after y has fallen; a slow x fall keeps that order} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=y}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=vdd}
T {stage 2: y precharged while ck low} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l16 lab=y}
C {lab_pin.sym} 280 120 0 0 {name=l17 lab=x}
C {lab_pin.sym} 320 150 0 1 {name=l18 lab=n2}
C {lab_pin.sym} 320 120 0 1 {name=l19 lab=vss}
T {2x MN1: y falls first} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l20 lab=n2}
C {lab_pin.sym} 280 240 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 320 270 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 320 240 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=y}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=qb}
C {lab_pin.sym} 620 0 0 1 {name=l27 lab=vdd}
T {stage 3: qb held while ck low} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l28 lab=qb}
C {lab_pin.sym} 580 120 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 620 150 0 1 {name=l30 lab=n3}
C {lab_pin.sym} 620 120 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l32 lab=n3}
C {lab_pin.sym} 580 240 0 0 {name=l33 lab=y}
C {lab_pin.sym} 620 270 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 620 240 0 1 {name=l35 lab=vss}
