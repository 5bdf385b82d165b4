v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------} -400 -320 0 0 0.3 0.3 {}
T {rx.sch  Two-inverter receiver} -400 -290 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------------------} -400 -260 0 0 0.3 0.3 {}
T {junction areas: kit model pre-layout estimate (as=0 default); L = 0.13u: duty, not matching, sets the ratios} -400 -220 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p100 lab=in}
C {opin.sym} -400 40 0 0 {name=p101 lab=out}
C {iopin.sym} -400 80 0 0 {name=p102 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l0 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l3 lab=vss}
T {N1 0.5u: ~1 fF on the 200 ohm source} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vdd}
T {P1 0.7u: trip near mid-rail} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l8 lab=out}
C {lab_pin.sym} 280 100 0 0 {name=l9 lab=a}
C {lab_pin.sym} 320 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l11 lab=vss}
T {N2 2u: fanout ~8 into ~45 fF} 360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=a}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=out}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=vdd}
T {P2 2.6u: rise and fall delay sums equal, duty within 0.05 %} 360 -10 0 0 0.2 0.2 {}
