v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
T {Squaring buffer: two plain inverters. First one small: it loads a cell node (~3 fF of ~0.8 pF)} -400 -300 0 0 0.2 0.2 {}
T {and its crowbar on the slow ramp is small; second 2x for a sharp tap edge into the detector.} -400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -70 0 1 {name=l14 lab=out}
C {lab_pin.sym} 280 -100 0 0 {name=l15 lab=a}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=out}
C {lab_pin.sym} 320 130 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l19 lab=a}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=vss}
