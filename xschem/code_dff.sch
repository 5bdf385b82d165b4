v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------} -400 -320 0 0 0.3 0.3 {}
T {code_dff.sch  Static code flip-flop, rising edge, shared clock} -400 -290 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------------------} -400 -260 0 0 0.3 0.3 {}
T {ckb and ck come from the flop's own two inverters on ckd, so every bit sees the same short clock lines} -400 -220 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p100 lab=d}
C {ipin.sym} -400 40 0 0 {name=p101 lab=ckd}
C {opin.sym} -400 120 0 0 {name=p103 lab=q}
C {iopin.sym} -400 160 0 0 {name=p104 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p105 lab=vss}
T {hold delay in da: the logic moves d 20 ps after ck4, before the buffered clocks have closed the master} -400 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 480 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {da falls and rises alike; a 0.15u NMOS made rising data miss the setup step at slow} -340 470 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 450 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -420 480 0 0 {name=l49 lab=d}
C {lab_pin.sym} -380 510 0 1 {name=l50 lab=da}
C {lab_pin.sym} -380 480 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 1 {name=l52 lab=da}
C {lab_pin.sym} -420 600 0 0 {name=l53 lab=d}
C {lab_pin.sym} -380 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -380 600 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 720 0 0 {name=MPD2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong: a sharp db, so m is written well inside the setup time} -340 710 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 690 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -420 720 0 0 {name=l57 lab=da}
C {lab_pin.sym} -380 750 0 1 {name=l58 lab=db}
C {lab_pin.sym} -380 720 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 840 0 0 {name=MND2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 810 0 1 {name=l60 lab=db}
C {lab_pin.sym} -420 840 0 0 {name=l61 lab=da}
C {lab_pin.sym} -380 870 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -380 840 0 1 {name=l63 lab=vss}
T {master: open while ck4 is low} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNM l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.0u: m follows db within a few tens of ps} 60 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=db}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=m}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPM l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=db}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=m}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPI l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {N 1.0u: mb pulls s down through the slave pass gate as fast as P pulls it up} 60 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 210 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=m}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=mb}
C {lab_pin.sym} 20 240 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNI l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l12 lab=mb}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=m}
C {lab_pin.sym} 20 390 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPK l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master keeper: ratioed, N 2.5x as long as P, so both fights are alike} 60 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l17 lab=mb}
C {lab_pin.sym} 20 510 0 1 {name=l18 lab=m}
C {lab_pin.sym} 20 480 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNK l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l20 lab=m}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l23 lab=vss}
T {slave: open while ck4 is high} 400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.0u: s follows mb soon after the clock} 460 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l24 lab=mb}
C {lab_pin.sym} 380 0 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 420 30 0 1 {name=l26 lab=s}
C {lab_pin.sym} 420 0 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MPS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l28 lab=mb}
C {lab_pin.sym} 380 120 0 0 {name=l29 lab=ckb}
C {lab_pin.sym} 420 150 0 1 {name=l30 lab=s}
C {lab_pin.sym} 420 120 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MPO l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sharp q: with its own clock inverters it sets g0..g8 together} 460 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 210 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 380 240 0 0 {name=l33 lab=s}
C {lab_pin.sym} 420 270 0 1 {name=l34 lab=q}
C {lab_pin.sym} 420 240 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MNO l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l36 lab=q}
C {lab_pin.sym} 380 360 0 0 {name=l37 lab=s}
C {lab_pin.sym} 420 390 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 420 360 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MPL2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slave keeper: clocked, off while the slave is open, so s is never fought} 460 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 450 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 380 480 0 0 {name=l41 lab=q}
C {lab_pin.sym} 420 510 0 1 {name=l42 lab=pl}
C {lab_pin.sym} 420 480 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l44 lab=pl}
C {lab_pin.sym} 380 600 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 420 630 0 1 {name=l46 lab=s}
C {lab_pin.sym} 420 600 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MNL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l64 lab=s}
C {lab_pin.sym} 380 720 0 0 {name=l65 lab=ckb}
C {lab_pin.sym} 420 750 0 1 {name=l66 lab=nl}
C {lab_pin.sym} 420 720 0 1 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 0 0 {name=MNL2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l68 lab=nl}
C {lab_pin.sym} 380 840 0 0 {name=l69 lab=q}
C {lab_pin.sym} 420 870 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 420 840 0 1 {name=l71 lab=vss}
T {clock buffer: ckb = not ckd, ck = not ckb} -400 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1040 0 0 {name=MPCB l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nine of them load ckd} -340 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 1010 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -420 1040 0 0 {name=l73 lab=ckd}
C {lab_pin.sym} -380 1070 0 1 {name=l74 lab=ckb}
C {lab_pin.sym} -380 1040 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1160 0 0 {name=MNCB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1130 0 1 {name=l76 lab=ckb}
C {lab_pin.sym} -420 1160 0 0 {name=l77 lab=ckd}
C {lab_pin.sym} -380 1190 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -380 1160 0 1 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPCK l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l81 lab=ckb}
C {lab_pin.sym} 20 1070 0 1 {name=l82 lab=ck}
C {lab_pin.sym} 20 1040 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MNCK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l84 lab=ck}
C {lab_pin.sym} -20 1160 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} 20 1190 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 20 1160 0 1 {name=l87 lab=vss}
