* needs: tuned sq
* needs-kit: sg13g2_dfrbpq_1
* master: the locked line. in = clk_r (sharp, from rx) -> P -> C1 -> C2 -> C3 -> C4 -> L.
* P (entry) is sharp-driven; C1..C4, the four cells between tap0 and tap4, are each driven by a tuned cell and
* loaded by a tuned cell input + one sq + a 5 fF wire estimate (cw_n*), like every internal node (R2, R3).
* L only loads C4. tap0/tap4 are the sq buffers on P's and C4's outputs; the other sq are identical dummies.
.subckt master in tap0 tap4 ck4 c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss
xp in n0 g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss tuned
xc1 n0 n1 g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss tuned
xc2 n1 n2 g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss tuned
xc3 n2 n3 g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss tuned
xc4 n3 n4 g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss tuned
xl n4 n5 g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss tuned
xq0 n0 tap0 vdd vss sq
xq1 n1 dq1 vdd vss sq
xq2 n2 dq2 vdd vss sq
xq3 n3 dq3 vdd vss sq
xq4 n4 tap4 vdd vss sq
xq5 n5 dq5 vdd vss sq
cw_n0 n0 vss 5f
cw_n1 n1 vss 5f
cw_n2 n2 vss 5f
cw_n3 n3 vss 5f
cw_n4 n4 vss 5f
cw_n5 n5 vss 5f
* Code register and gate drivers (R11): one kit flip-flop per bit on ck4 (reset tied inactive), then three
* inverters, so g = not Q (active low: c=1 turns the switch on). Each bit's chain is scaled to its gate load
* (12 stages x weight x ~2.7 fF per unit): last NMOS 0.4u per weight unit, each earlier stage 1/5 of the next,
* PMOS 3x (g rising, a switch turning off, arrived
* 45-80 ps late with 2x). Where that asks for less than 0.15u the device keeps W=0.15u and takes a longer L (W/L as asked),
* (at most 0.45u: longer ones were slower than the big bits), so the bits arrive together.
xff0 q0 ck4 c0 vdd vdd vss sg13g2_dfrbpq_1
xdn0_1 d0_1 q0 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp0_1 d0_1 q0 vdd vdd sg13_lv_pmos w=0.45u l=0.45u ng=1 m=1
xdn0_2 d0_2 d0_1 vss vss sg13_lv_nmos w=0.15u l=0.24u ng=1 m=1
xdp0_2 d0_2 d0_1 vdd vdd sg13_lv_pmos w=0.45u l=0.24u ng=1 m=1
xdn0_3 g0 d0_2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xdp0_3 g0 d0_2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xff1 q1 ck4 c1 vdd vdd vss sg13g2_dfrbpq_1
xdn1_1 d1_1 q1 vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1
xdp1_1 d1_1 q1 vdd vdd sg13_lv_pmos w=0.45u l=0.45u ng=1 m=1
xdn1_2 d1_2 d1_1 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1 m=1
xdp1_2 d1_2 d1_1 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
xdn1_3 g1 d1_2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xdp1_3 g1 d1_2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xff2 q2 ck4 c2 vdd vdd vss sg13g2_dfrbpq_1
xdn2_1 d2_1 q2 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
xdp2_1 d2_1 q2 vdd vdd sg13_lv_pmos w=0.45u l=0.3u ng=1 m=1
xdn2_2 d2_2 d2_1 vss vss sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
xdp2_2 d2_2 d2_1 vdd vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
xdn2_3 g2 d2_2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
xdp2_3 g2 d2_2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1
xff3 q3 ck4 c3 vdd vdd vss sg13g2_dfrbpq_1
xdn3_1 d3_1 q3 vss vss sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
xdp3_1 d3_1 q3 vdd vdd sg13_lv_pmos w=0.45u l=0.15u ng=1 m=1
xdn3_2 d3_2 d3_1 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
xdp3_2 d3_2 d3_1 vdd vdd sg13_lv_pmos w=1.92u l=0.13u ng=1 m=1
xdn3_3 g3 d3_2 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 m=1
xdp3_3 g3 d3_2 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=1 m=1
xff4 q4 ck4 c4 vdd vdd vss sg13g2_dfrbpq_1
xdn4_1 d4_1 q4 vss vss sg13_lv_nmos w=0.26u l=0.13u ng=1 m=1
xdp4_1 d4_1 q4 vdd vdd sg13_lv_pmos w=0.77u l=0.13u ng=1 m=1
xdn4_2 d4_2 d4_1 vss vss sg13_lv_nmos w=1.28u l=0.13u ng=1 m=1
xdp4_2 d4_2 d4_1 vdd vdd sg13_lv_pmos w=3.84u l=0.13u ng=1 m=1
xdn4_3 g4 d4_2 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=3 m=1
xdp4_3 g4 d4_2 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=3 m=1
xff5 q5 ck4 c5 vdd vdd vss sg13g2_dfrbpq_1
xdn5_1 d5_1 q5 vss vss sg13_lv_nmos w=0.51u l=0.13u ng=1 m=1
xdp5_1 d5_1 q5 vdd vdd sg13_lv_pmos w=1.54u l=0.13u ng=1 m=1
xdn5_2 d5_2 d5_1 vss vss sg13_lv_nmos w=2.56u l=0.13u ng=1 m=1
xdp5_2 d5_2 d5_1 vdd vdd sg13_lv_pmos w=7.68u l=0.13u ng=1 m=1
xdn5_3 g5 d5_2 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=6 m=1
xdp5_3 g5 d5_2 vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=6 m=1
xff6 q6 ck4 c6 vdd vdd vss sg13g2_dfrbpq_1
xdn6_1 d6_1 q6 vss vss sg13_lv_nmos w=0.77u l=0.13u ng=1 m=1
xdp6_1 d6_1 q6 vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m=1
xdn6_2 d6_2 d6_1 vss vss sg13_lv_nmos w=3.84u l=0.13u ng=1 m=1
xdp6_2 d6_2 d6_1 vdd vdd sg13_lv_pmos w=11.52u l=0.13u ng=1 m=1
xdn6_3 g6 d6_2 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=9 m=1
xdp6_3 g6 d6_2 vdd vdd sg13_lv_pmos w=57.6u l=0.13u ng=9 m=1
xff7 q7 ck4 c7 vdd vdd vss sg13g2_dfrbpq_1
xdn7_1 d7_1 q7 vss vss sg13_lv_nmos w=1.54u l=0.13u ng=1 m=1
xdp7_1 d7_1 q7 vdd vdd sg13_lv_pmos w=4.61u l=0.13u ng=1 m=1
xdn7_2 d7_2 d7_1 vss vss sg13_lv_nmos w=7.68u l=0.13u ng=3 m=1
xdp7_2 d7_2 d7_1 vdd vdd sg13_lv_pmos w=23.04u l=0.13u ng=3 m=1
xdn7_3 g7 d7_2 vss vss sg13_lv_nmos w=38.4u l=0.13u ng=19 m=1
xdp7_3 g7 d7_2 vdd vdd sg13_lv_pmos w=115.2u l=0.13u ng=19 m=1
xff8 q8 ck4 c8 vdd vdd vss sg13g2_dfrbpq_1
xdn8_1 d8_1 q8 vss vss sg13_lv_nmos w=3.07u l=0.13u ng=1 m=1
xdp8_1 d8_1 q8 vdd vdd sg13_lv_pmos w=9.22u l=0.13u ng=1 m=1
xdn8_2 d8_2 d8_1 vss vss sg13_lv_nmos w=15.36u l=0.13u ng=7 m=1
xdp8_2 d8_2 d8_1 vdd vdd sg13_lv_pmos w=46.08u l=0.13u ng=7 m=1
xdn8_3 g8 d8_2 vss vss sg13_lv_nmos w=76.8u l=0.13u ng=38 m=1
xdp8_3 g8 d8_2 vdd vdd sg13_lv_pmos w=230.4u l=0.13u ng=38 m=1
.ends master
