v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------------} -400 -1000 0 0 0.25 0.25 {}
T {bias.sch  Unit-source bias: diode array, rppd, decoupling} -400 -980 0 0 0.25 0.25 {}
T {------------------------------------------------------------------------------------------------} -400 -960 0 0 0.25 0.25 {}
C {opin.sym} -400 -900 0 0 {name=p1 lab=vbp}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -820 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=1.5u w=0.15u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {24 units of the stage's unit source} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=0.5u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=r1}
T {rppd in 4 straight segments: spreads far less than rhigh} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R2 w=0.5u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l7 lab=r1}
C {lab_pin.sym} 300 230 0 1 {name=l8 lab=r2}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R3 w=0.5u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l9 lab=r2}
C {lab_pin.sym} 600 230 0 1 {name=l10 lab=r3}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R4 w=0.5u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 1 {name=l11 lab=r3}
C {lab_pin.sym} 900 230 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MDEC l=10u w=10u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
T {decoupling, referred to vdd} 660 -10 0 0 0.2 0.2 {}
