v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {obuf_in: first stage of the output buffer, switching threshold at a tuned cell's input trip point} -400 -260 0 0 0.3 0.3 {}
T {Leaves the slave cell's slow rising ramp where the next tuned cell would, so that the buffer's exit} -400 -220 0 0 0.2 0.2 {}
T {mirrors the entry cell's entry (R7). P stays at minimum length, not starved, so its own output} -400 -200 0 0 0.2 0.2 {}
T {edges are sharp into the small second stage.} -400 -180 0 0 0.2 0.2 {}
T {junction areas: kit model pre-layout estimate (as=0 default). L = 0.13u throughout.} -400 -160 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p100 lab=a}
C {opin.sym} -400 40 0 0 {name=p101 lab=y}
C {iopin.sym} -400 80 0 0 {name=p102 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l0 lab=y}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 150 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vss}
T {N 4u against P 0.5u (N/P 8) puts the trip near 0.47 V at tt} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vdd}
T {P sets the trip: 0.5u -> 0.47 V, the tuned stage's at N = 200 (0.42 V at 56, 0.49 V at 368, tt) (R7)} 60 -10 0 0 0.2 0.2 {}
