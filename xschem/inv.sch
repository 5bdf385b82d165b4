v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------} -400 -320 0 0 0.3 0.3 {}
T {inv.sch  Small inverter for dynamic nodes} -400 -290 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------------------} -400 -260 0 0 0.3 0.3 {}
T {junction areas: kit model pre-layout estimate (as=0 default)} -400 -220 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p100 lab=a}
C {opin.sym} -400 40 0 0 {name=p101 lab=y}
C {iopin.sym} -400 80 0 0 {name=p102 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l0 lab=y}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 150 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vdd}
T {P 0.6u: trip near mid-rail} 60 -10 0 0 0.2 0.2 {}
