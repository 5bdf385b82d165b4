v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------------} -400 -1000 0 0 0.25 0.25 {}
T {obuf_in.sch  Output buffer first stage, a cell input copy} -400 -980 0 0 0.25 0.25 {}
T {------------------------------------------------------------------------------------------------} -400 -960 0 0 0.25 0.25 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=a}
C {opin.sym} -400 -860 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -820 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -780 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=5.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {stage A's MP1 and MN1: sout is loaded as a master cell output and sensed at a cell input's trip point} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN l=0.13u w=1.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=y}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
