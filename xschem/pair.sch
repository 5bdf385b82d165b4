v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------------} -400 -1000 0 0 0.25 0.25 {}
T {pair.sch  Restoring pair: sensing inverter and output inverter} -400 -980 0 0 0.25 0.25 {}
T {------------------------------------------------------------------------------------------------} -400 -960 0 0 0.25 0.25 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=in}
C {opin.sym} -400 -860 0 0 {name=p2 lab=mid}
C {opin.sym} -400 -820 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -780 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -740 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPS l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l2 lab=t}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {always on: in series with MP1 where stage B has its completion device (2.6u);} 60 -220 0 0 0.2 0.2 {}
T {4u, with MP1, sets the trip on b} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=11.3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=t}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {first inverter: stage B's input with a stronger pull-up. An exact copy (2.6u and 5.3u)} 60 -30 0 0 0.2 0.2 {}
T {left about -60 ps of rise against fall at every corner.} 60 -10 0 0 0.2 0.2 {}
T {MP1 at 11.3u centres rise against fall over tt, slow and fast (about 22 ps a um)} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP2 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l14 lab=out}
C {lab_pin.sym} 480 0 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN2 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l17 lab=out}
C {lab_pin.sym} 520 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=vss}
