v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------------} -400 -1000 0 0 0.25 0.25 {}
T {dqe_drv.sch  Data driver into one capture flop} -400 -980 0 0 0.25 0.25 {}
T {------------------------------------------------------------------------------------------------} -400 -960 0 0 0.25 0.25 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=in}
C {opin.sym} -400 -860 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -820 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -780 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {long L: three slow stages stand for obuf's taper into 0.5 pF at a few uW} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=a}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=b}
C {lab_pin.sym} 320 230 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=a}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=c}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=b}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN3 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=c}
C {lab_pin.sym} 620 230 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l23 lab=b}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l26 lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l27 lab=c}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=out}
C {lab_pin.sym} 920 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l31 lab=c}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=vss}
