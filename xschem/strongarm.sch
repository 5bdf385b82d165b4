v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
T {strongarm.sch  StrongARM sampler with isolated set outputs} -400 -270 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------------------} -400 -240 0 0 0.3 0.3 {}
T {junction areas: kit model pre-layout estimate (as=0 default); L = 0.13u throughout} -400 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p100 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p101 lab=dat}
C {opin.sym} -400 80 0 0 {name=p102 lab=se}
C {opin.sym} -400 120 0 0 {name=p103 lab=sl}
C {opin.sym} -400 160 0 0 {name=p106 lab=en}
C {opin.sym} -400 200 0 0 {name=p107 lab=ln}
C {iopin.sym} -400 240 0 0 {name=p104 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MRAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l0 lab=ckb}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 20 150 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vss}
T {ref buffer: same first inverter as dat chain} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MRAP l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MRBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l8 lab=clk}
C {lab_pin.sym} 280 120 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 320 150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l11 lab=vss}
T {clock driver} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MRBP l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=clk}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=MCD1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l16 lab=clkdb}
C {lab_pin.sym} 2380 120 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 2420 150 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2420 120 0 1 {name=l19 lab=vss}
T {delayed clock for MSH} 2460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MCD1P l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 2420 30 0 1 {name=l22 lab=clkdb}
C {lab_pin.sym} 2420 0 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 120 0 0 {name=MCD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 90 0 1 {name=l24 lab=clkd}
C {lab_pin.sym} 2680 120 0 0 {name=l25 lab=clkdb}
C {lab_pin.sym} 2720 150 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2720 120 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MCD2P l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l29 lab=clkdb}
C {lab_pin.sym} 2720 30 0 1 {name=l30 lab=clkd}
C {lab_pin.sym} 2720 0 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MDAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l32 lab=d1}
C {lab_pin.sym} 580 120 0 0 {name=l33 lab=dat}
C {lab_pin.sym} 620 150 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l35 lab=vss}
T {dat chain: matches the clock path and aperture} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MDAP l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l37 lab=dat}
C {lab_pin.sym} 620 30 0 1 {name=l38 lab=d1}
C {lab_pin.sym} 620 0 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MDBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l40 lab=d2}
C {lab_pin.sym} 880 120 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 920 150 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 920 120 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MDBP l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l45 lab=d1}
C {lab_pin.sym} 920 30 0 1 {name=l46 lab=d2}
C {lab_pin.sym} 920 0 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MDCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l48 lab=d3}
C {lab_pin.sym} 1180 120 0 0 {name=l49 lab=d2}
C {lab_pin.sym} 1220 150 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MDCP l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l53 lab=d2}
C {lab_pin.sym} 1220 30 0 1 {name=l54 lab=d3}
C {lab_pin.sym} 1220 0 0 1 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MDXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l56 lab=d4}
C {lab_pin.sym} 1480 120 0 0 {name=l57 lab=d3}
C {lab_pin.sym} 1520 150 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1520 120 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MDXP l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l61 lab=d3}
C {lab_pin.sym} 1520 30 0 1 {name=l62 lab=d4}
C {lab_pin.sym} 1520 0 0 1 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=MDYN l=0.13u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 1 {name=l64 lab=dn}
C {lab_pin.sym} 1780 120 0 0 {name=l65 lab=d4}
C {lab_pin.sym} 1820 150 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1820 120 0 1 {name=l67 lab=vss}
T {dn: narrow, trims the offset} 1860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MDYP l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l69 lab=d4}
C {lab_pin.sym} 1820 30 0 1 {name=l70 lab=dn}
C {lab_pin.sym} 1820 0 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=MDDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l72 lab=dp}
C {lab_pin.sym} 2080 120 0 0 {name=l73 lab=dn}
C {lab_pin.sym} 2120 150 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2120 120 0 1 {name=l75 lab=vss}
T {dp} 2160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MDDP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l77 lab=dn}
C {lab_pin.sym} 2120 30 0 1 {name=l78 lab=dp}
C {lab_pin.sym} 2120 0 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l80 lab=tail}
C {lab_pin.sym} 280 800 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 320 830 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l83 lab=vss}
T {tail} 360 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l84 lab=xp}
C {lab_pin.sym} 80 700 0 0 {name=l85 lab=dp}
C {lab_pin.sym} 120 730 0 1 {name=l86 lab=tail}
C {lab_pin.sym} 120 700 0 1 {name=l87 lab=vss}
T {input pair: full-swing dp and dn} 160 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l88 lab=xn}
C {lab_pin.sym} 480 700 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 520 730 0 1 {name=l90 lab=tail}
C {lab_pin.sym} 520 700 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l92 lab=en}
C {lab_pin.sym} 80 580 0 0 {name=l93 lab=ln}
C {lab_pin.sym} 120 610 0 1 {name=l94 lab=xp}
C {lab_pin.sym} 120 580 0 1 {name=l95 lab=vss}
T {cross-coupled NMOS: 2u, gm over the fixed loads} 160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l96 lab=ln}
C {lab_pin.sym} 480 580 0 0 {name=l97 lab=en}
C {lab_pin.sym} 520 610 0 1 {name=l98 lab=xn}
C {lab_pin.sym} 520 580 0 1 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 460 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 80 460 0 0 {name=l101 lab=ln}
C {lab_pin.sym} 120 490 0 1 {name=l102 lab=en}
C {lab_pin.sym} 120 460 0 1 {name=l103 lab=vdd}
T {cross-coupled PMOS: 1.5u, same} 160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 460 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 480 460 0 0 {name=l105 lab=en}
C {lab_pin.sym} 520 490 0 1 {name=l106 lab=ln}
C {lab_pin.sym} 520 460 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l108 lab=xp}
C {lab_pin.sym} 280 640 0 0 {name=l109 lab=clkd}
C {lab_pin.sym} 320 670 0 1 {name=l110 lab=xn}
C {lab_pin.sym} 320 640 0 1 {name=l111 lab=vss}
T {joins xp and xn after the aperture: a full-swing dat that flips during regeneration would otherwise leave the winning side no path down} 360 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 460 0 0 {name=MR1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 780 460 0 0 {name=l113 lab=clk}
C {lab_pin.sym} 820 490 0 1 {name=l114 lab=en}
C {lab_pin.sym} 820 460 0 1 {name=l115 lab=vdd}
T {precharge} 860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 460 0 0 {name=MR2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 980 460 0 0 {name=l117 lab=clk}
C {lab_pin.sym} 1020 490 0 1 {name=l118 lab=ln}
C {lab_pin.sym} 1020 460 0 1 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 460 0 0 {name=MR3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1180 460 0 0 {name=l121 lab=clk}
C {lab_pin.sym} 1220 490 0 1 {name=l122 lab=xp}
C {lab_pin.sym} 1220 460 0 1 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 460 0 0 {name=MR4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1380 460 0 0 {name=l125 lab=clk}
C {lab_pin.sym} 1420 490 0 1 {name=l126 lab=xn}
C {lab_pin.sym} 1420 460 0 1 {name=l127 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 580 0 0 {name=MSEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l200 lab=se}
C {lab_pin.sym} 1680 580 0 0 {name=l201 lab=en}
C {lab_pin.sym} 1720 610 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1720 580 0 1 {name=l203 lab=vss}
T {set outputs: NMOS-heavy, trip 0.50 to 0.58 V, below the 0.55 to 0.64 V where en and ln hang; a side sets the SR latch only once it has won} 1760 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 460 0 0 {name=MSEP l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1680 460 0 0 {name=l205 lab=en}
C {lab_pin.sym} 1720 490 0 1 {name=l206 lab=se}
C {lab_pin.sym} 1720 460 0 1 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 580 0 0 {name=MSLN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 1 {name=l208 lab=sl}
C {lab_pin.sym} 1980 580 0 0 {name=l209 lab=ln}
C {lab_pin.sym} 2020 610 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2020 580 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 460 0 0 {name=MSLP l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 1980 460 0 0 {name=l213 lab=ln}
C {lab_pin.sym} 2020 490 0 1 {name=l214 lab=sl}
C {lab_pin.sym} 2020 460 0 1 {name=l215 lab=vdd}
