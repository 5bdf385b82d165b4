v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {obuf_drv: tapered inverters of the output buffer, into 0.5 pF at 400 MHz} -400 -260 0 0 0.3 0.3 {}
T {junction areas: kit model pre-layout estimate (as=0 default). L = 0.13u throughout.} -400 -220 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p100 lab=a}
C {opin.sym} -400 40 0 0 {name=p101 lab=y}
C {iopin.sym} -400 80 0 0 {name=p102 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l0 lab=b}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 150 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vss}
T {stage 2, small (first stage's load ~2 fF)} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vdd}
T {P/N 0.73: trip low, evens the first stage's weaker rise (rise/fall sums equal)} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MN2 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l8 lab=c}
C {lab_pin.sym} 280 120 0 0 {name=l9 lab=b}
C {lab_pin.sym} 320 150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l11 lab=vss}
T {stage 3: fanout ~5} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=b}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=c}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MN3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l16 lab=y}
C {lab_pin.sym} 580 120 0 0 {name=l17 lab=c}
C {lab_pin.sym} 620 150 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l19 lab=vss}
T {stage 4 into 0.5 pF: 55 ps fall, 66 ps rise (20-80 %) at tt} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=c}
C {lab_pin.sym} 620 30 0 1 {name=l22 lab=y}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=vdd}
