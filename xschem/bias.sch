v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------------} -400 -1000 0 0 0.25 0.25 {}
T {bias.sch  Unit-source bias and the lane's bias current} -400 -980 0 0 0.25 0.25 {}
T {------------------------------------------------------------------------------------------------} -400 -960 0 0 0.25 0.25 {}
C {opin.sym} -400 -900 0 0 {name=p1 lab=vbp}
C {opin.sym} -400 -860 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -820 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -780 0 0 {name=p3 lab=vss}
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
T {ibias sinks one lane's bias current (8 units' worth, 2.5 uA at tt) from the lane's diode array.} -400 -720 0 0 0.2 0.2 {}
T {Mismatch of the chain MPO, MND, MNO and the lane's MDS, kit model: 0.24 % of the unit current at 1 sigma} -400 -700 0 0 0.2 0.2 {}
T {(150 draws at tt), about 1.5 ps of the slave's 625 ps at 400 MHz.} -400 -680 0 0 0.2 0.2 {}
T {lane mirror} 0 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPO l=14u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l18 lab=x}
C {lab_pin.sym} -20 500 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 20 500 0 1 {name=l20 lab=vdd}
T {copy of the diode's current on vbp; twin of the lane's MDS, 196 um2 for 0.12 % at 1 sigma} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MNA l=2u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l21 lab=x}
C {lab_pin.sym} 20 680 0 1 {name=l22 lab=y}
C {lab_pin.sym} -20 650 0 0 {name=l23 lab=x}
C {lab_pin.sym} 20 650 0 1 {name=l24 lab=vss}
T {cascode, gate on x: wide, so y sits a subthreshold Vgs below x} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MND[3:0] l=15u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=y,y1,y2,y3}
C {lab_pin.sym} 20 830 0 1 {name=l26 lab=y1,y2,y3,vss}
C {lab_pin.sym} -20 800 0 0 {name=l27 lab=x}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=vss}
T {input stack, 4 in series: W/L 0.15 keeps Vov near 0.2 V at slow, 125 C, so y holds it in saturation;} 60 790 0 0 0.2 0.2 {}
T {540 um2 for 0.11 % at 1 sigma, and four width errors averaged} 60 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=MNC l=2u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l29 lab=ibias}
C {lab_pin.sym} 620 680 0 1 {name=l30 lab=z}
C {lab_pin.sym} 580 650 0 0 {name=l31 lab=x}
C {lab_pin.sym} 620 650 0 1 {name=l32 lab=vss}
T {output cascode: z follows y, so both stacks see one drain voltage} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNO[3:0] l=15u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l33 lab=z,z1,z2,z3}
C {lab_pin.sym} 620 830 0 1 {name=l34 lab=z1,z2,z3,vss}
C {lab_pin.sym} 580 800 0 0 {name=l35 lab=x}
C {lab_pin.sym} 620 800 0 1 {name=l36 lab=vss}
T {output stack, twin of the input stack} 660 790 0 0 0.2 0.2 {}
T {The kit's long NMOS loses about 1 % of its current for 180 mV less drain at slow, 125 C: without the} 0 900 0 0 0.2 0.2 {}
T {cascodes the two stacks sat at x and at the lane's diode voltage and the lane read 1.5 % low there.} 0 920 0 0 0.2 0.2 {}
