v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------------} -400 -1000 0 0 0.25 0.25 {}
T {entry.sch  Entry buffer E: a pair with a cell's output edge} -400 -980 0 0 0.25 0.25 {}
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
T {first inverter as the cell's pair} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=11.3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=t}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP2 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l14 lab=out}
C {lab_pin.sym} 480 0 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l17 lab=out}
C {lab_pin.sym} 520 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=vss}
T {Output inverter weaker than the pair's: a receiver edge into E is sharper than stage B's ramp into} 560 -80 0 0 0.2 0.2 {}
T {a cell's pair, so at 2.6/1.3 um C1 read 5 to 6 ps fast on its rising edge. At 2.3/1.25 um C1's} 560 -60 0 0 0.2 0.2 {}
T {delays stay within 4 ps of C2's at tt, slow and fast, each at its 400 MHz lock code.} 560 -40 0 0 0.2 0.2 {}
