* ----------------------------------------------------------------------------------------------------
* master_cut.sp  Small master for the fixture cuts
* ----------------------------------------------------------------------------------------------------
.subckt cell in out g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss
.ends cell
.subckt master in tap0 tap4 ck4 ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss
xe  in pe n0 vdd vss pair
xc1 n0 n1 g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss cell
xc2 n1 n2 g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss cell
xc3 n2 n3 g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss cell
xc4 n3 n4 g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss cell
xl  n4 n5 vdd vss obuf_in
vt0 n0 tap0 0
vt4 n4 tap4 0
xdn1 vss n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdn2 vss n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
cw_n0 n0 vss 5f
cw_n3 n3 vss 5f
cw_n4 n4 vss 5f
xbias vbp ibias vdd vss bias
xff0 q0 ck4 c0 vdd vdd vss sg13g2_dfrbpq_1
xdn0 g0 q0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpad0 vdd g0 vdd vdd sg13_lv_pmos w=25u l=1u
.ends master
