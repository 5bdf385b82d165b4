v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------------} -400 -1000 0 0 0.25 0.25 {}
T {lane_bias.sch  Lane's unit-source bias from the master's current} -400 -980 0 0 0.25 0.25 {}
T {------------------------------------------------------------------------------------------------} -400 -960 0 0 0.25 0.25 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=vdd}
T {ibias carries the master's sink current and is the lane's unit gate line} -400 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDS l=14u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {diode on the lane's supply, twin of the master's MPO: the units' Vsg follows this supply} 60 -10 0 0 0.2 0.2 {}
T {(the units move 0.01 % for 10 mV between the supplies, schematic, slow corner)} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MDEC l=10u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {decoupling, referred to vdd} 660 -10 0 0 0.2 0.2 {}
