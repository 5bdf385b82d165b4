* ----------------------------------------------------------------------------------------------------
* slave.sp  Slave cell with entry pair and code register
* ----------------------------------------------------------------------------------------------------
* needs: cell pair
* needs-kit: sg13g2_dfrbpq_1
.subckt slave in sin sout ck4 vbp c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss

* entry pair and cell
xe in pe sin vdd vss pair
xs sin sout g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss cell

* loads as a master cell output
xdn0 vss sin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp0 vdd sin vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
xdn1 vss sout vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp1 vdd sout vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
cw_sin sin vss 5f
cw_sout sout vss 5f

* vbp decoupling
xdec vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=4

* code register and switch drivers
xff0 q0 ck4 c0 vdd vdd vss sg13g2_dfrbpq_1
xdn0_1 d0_1 q0 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp0_1 d0_1 q0 vdd vdd sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
xdn0_2 d0_2 d0_1 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp0_2 d0_2 d0_1 vdd vdd sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
xdn0_3 g0 d0_2 vss vss sg13_lv_nmos w=0.18u l=0.13u ng=1 m=1
xdp0_3 g0 d0_2 vdd vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
xff1 q1 ck4 c1 vdd vdd vss sg13g2_dfrbpq_1
xdn1_1 d1_1 q1 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp1_1 d1_1 q1 vdd vdd sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
xdn1_2 d1_2 d1_1 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp1_2 d1_2 d1_1 vdd vdd sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
xdn1_3 g1 d1_2 vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
xdp1_3 g1 d1_2 vdd vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
xff2 q2 ck4 c2 vdd vdd vss sg13g2_dfrbpq_1
xdn2_1 d2_1 q2 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp2_1 d2_1 q2 vdd vdd sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
xdn2_2 d2_2 d2_1 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp2_2 d2_2 d2_1 vdd vdd sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
xdn2_3 g2 d2_2 vss vss sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
xdp2_3 g2 d2_2 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
xff3 q3 ck4 c3 vdd vdd vss sg13g2_dfrbpq_1
xdn3_1 d3_1 q3 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp3_1 d3_1 q3 vdd vdd sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
xdn3_2 d3_2 d3_1 vss vss sg13_lv_nmos w=0.15u l=0.37u ng=1 m=1
xdp3_2 d3_2 d3_1 vdd vdd sg13_lv_pmos w=0.30u l=0.37u ng=1 m=1
xdn3_3 g3 d3_2 vss vss sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
xdp3_3 g3 d3_2 vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1 m=1
xff4 q4 ck4 c4 vdd vdd vss sg13g2_dfrbpq_1
xdn4_1 d4_1 q4 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp4_1 d4_1 q4 vdd vdd sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
xdn4_2 d4_2 d4_1 vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1
xdp4_2 d4_2 d4_1 vdd vdd sg13_lv_pmos w=0.30u l=0.25u ng=1 m=1
xdn4_3 g4 d4_2 vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
xdp4_3 g4 d4_2 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
xff5 q5 ck4 c5 vdd vdd vss sg13g2_dfrbpq_1
xdn5_1 d5_1 q5 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp5_1 d5_1 q5 vdd vdd sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
xdn5_2 d5_2 d5_1 vss vss sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
xdp5_2 d5_2 d5_1 vdd vdd sg13_lv_pmos w=0.30u l=0.15u ng=1 m=1
xdn5_3 g5 d5_2 vss vss sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
xdp5_3 g5 d5_2 vdd vdd sg13_lv_pmos w=1.59u l=0.13u ng=1 m=1
xff6 q6 ck4 c6 vdd vdd vss sg13g2_dfrbpq_1
xdn6_1 d6_1 q6 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp6_1 d6_1 q6 vdd vdd sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
xdn6_2 d6_2 d6_1 vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 m=1
xdp6_2 d6_2 d6_1 vdd vdd sg13_lv_pmos w=0.37u l=0.13u ng=1 m=1
xdn6_3 g6 d6_2 vss vss sg13_lv_nmos w=1.11u l=0.13u ng=1 m=1
xdp6_3 g6 d6_2 vdd vdd sg13_lv_pmos w=2.22u l=0.13u ng=1 m=1
xff7 q7 ck4 c7 vdd vdd vss sg13g2_dfrbpq_1
xdn7_1 d7_1 q7 vss vss sg13_lv_nmos w=0.15u l=0.34u ng=1 m=1
xdp7_1 d7_1 q7 vdd vdd sg13_lv_pmos w=0.30u l=0.34u ng=1 m=1
xdn7_2 d7_2 d7_1 vss vss sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
xdp7_2 d7_2 d7_1 vdd vdd sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1
xdn7_3 g7 d7_2 vss vss sg13_lv_nmos w=2.06u l=0.13u ng=2 m=1
xdp7_3 g7 d7_2 vdd vdd sg13_lv_pmos w=4.13u l=0.13u ng=2 m=1
xff8 q8 ck4 c8 vdd vdd vss sg13g2_dfrbpq_1
xdn8_1 d8_1 q8 vss vss sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
xdp8_1 d8_1 q8 vdd vdd sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
xdn8_2 d8_2 d8_1 vss vss sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
xdp8_2 d8_2 d8_1 vdd vdd sg13_lv_pmos w=1.32u l=0.13u ng=1 m=1
xdn8_3 g8 d8_2 vss vss sg13_lv_nmos w=3.97u l=0.13u ng=3 m=1
xdp8_3 g8 d8_2 vdd vdd sg13_lv_pmos w=7.94u l=0.13u ng=3 m=1

cw_g0 g0 vss 4f
cw_g1 g1 vss 4f
cw_g2 g2 vss 4f
cw_g3 g3 vss 4f
cw_g4 g4 vss 4f
cw_g5 g5 vss 4f
cw_g6 g6 vss 4f
cw_g7 g7 vss 4f
cw_g8 g8 vss 4f

.ends slave
