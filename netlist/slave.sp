* ----------------------------------------------------------------------------------------------------
* slave.sp  Slave cell with entry pair and code register
* ----------------------------------------------------------------------------------------------------
* needs: cell entry code_dff lane_bias
.subckt slave in sin sout ck4 ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss

* entry pair and cell
xe in pe sin vdd vss entry
xs sin sout g0 g1 g2 g3 g4 g5 g6 g7 g8 ibias vdd vss cell

* detector share and wires, as on a master cell output
* sout's next-cell load is obuf's first stage, outside the block.
xdn0 vss sin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp0 vdd sin vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
xdn1 vss sout vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp1 vdd sout vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
cw_sin sin vss 5f
cw_sout sout vss 5f

* unit bias on this supply from the master's current
xlb ibias vdd lane_bias

* code register and switch drivers
* One static flop a bit with its own clock inverters, then three inverters (g = not c, active low).
* Every chain has the same sizes: the lighter code lines carry a PMOS gate pad up to the g8 line's
* drawn load, so all nine bits reach the switches together. The pads only switch with the code.
* The pads are trimmed at a carry into c8, when g8 moves against all the others: neighbouring trunks
* then load g8 and g7 twice and the lower lines hardly at all. The last NMOS of g8 is half as wide
* again, because g8 alone falls while its switches turn on and was the late bit.
* clock buffer for the nine flops
xckan ckn ck4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
xckap ckn ck4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xckbn ckd ckn vss vss sg13_lv_nmos w=3.6u l=0.13u ng=3 m=1
xckbp ckd ckn vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=3 m=1

* flops and drivers
xff0 c0 ckd q0 vdd vss code_dff
xdn0_1 d0_1 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp0_1 d0_1 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdn0_2 d0_2 d0_1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xdp0_2 d0_2 d0_1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
xdn0_3 g0 d0_2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=3 m=1
xdp0_3 g0 d0_2 vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 m=1
xpad0 vdd g0 vdd vdd sg13_lv_pmos w=10.68u l=1u ng=4 m=1
xff1 c1 ckd q1 vdd vss code_dff
xdn1_1 d1_1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp1_1 d1_1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdn1_2 d1_2 d1_1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xdp1_2 d1_2 d1_1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
xdn1_3 g1 d1_2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=3 m=1
xdp1_3 g1 d1_2 vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 m=1
xpad1 vdd g1 vdd vdd sg13_lv_pmos w=11.2u l=1u ng=4 m=1
xff2 c2 ckd q2 vdd vss code_dff
xdn2_1 d2_1 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp2_1 d2_1 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdn2_2 d2_2 d2_1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xdp2_2 d2_2 d2_1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
xdn2_3 g2 d2_2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=3 m=1
xdp2_3 g2 d2_2 vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 m=1
xpad2 vdd g2 vdd vdd sg13_lv_pmos w=11.14u l=1u ng=4 m=1
xff3 c3 ckd q3 vdd vss code_dff
xdn3_1 d3_1 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp3_1 d3_1 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdn3_2 d3_2 d3_1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xdp3_2 d3_2 d3_1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
xdn3_3 g3 d3_2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=3 m=1
xdp3_3 g3 d3_2 vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 m=1
xpad3 vdd g3 vdd vdd sg13_lv_pmos w=11u l=1u ng=4 m=1
xff4 c4 ckd q4 vdd vss code_dff
xdn4_1 d4_1 q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp4_1 d4_1 q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdn4_2 d4_2 d4_1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xdp4_2 d4_2 d4_1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
xdn4_3 g4 d4_2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=3 m=1
xdp4_3 g4 d4_2 vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 m=1
xpad4 vdd g4 vdd vdd sg13_lv_pmos w=10.72u l=1u ng=4 m=1
xff5 c5 ckd q5 vdd vss code_dff
xdn5_1 d5_1 q5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp5_1 d5_1 q5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdn5_2 d5_2 d5_1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xdp5_2 d5_2 d5_1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
xdn5_3 g5 d5_2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=3 m=1
xdp5_3 g5 d5_2 vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 m=1
xpad5 vdd g5 vdd vdd sg13_lv_pmos w=10.16u l=1u ng=4 m=1
xff6 c6 ckd q6 vdd vss code_dff
xdn6_1 d6_1 q6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp6_1 d6_1 q6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdn6_2 d6_2 d6_1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xdp6_2 d6_2 d6_1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
xdn6_3 g6 d6_2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=3 m=1
xdp6_3 g6 d6_2 vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 m=1
xpad6 vdd g6 vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4 m=1
xff7 c7 ckd q7 vdd vss code_dff
xdn7_1 d7_1 q7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp7_1 d7_1 q7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdn7_2 d7_2 d7_1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xdp7_2 d7_2 d7_1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
xdn7_3 g7 d7_2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=3 m=1
xdp7_3 g7 d7_2 vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 m=1
xpad7 vdd g7 vdd vdd sg13_lv_pmos w=4.7u l=1u ng=4 m=1
xff8 c8 ckd q8 vdd vss code_dff
xdn8_1 d8_1 q8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdp8_1 d8_1 q8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdn8_2 d8_2 d8_1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xdp8_2 d8_2 d8_1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
xdn8_3 g8 d8_2 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4 m=1
xdp8_3 g8 d8_2 vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 m=1

* code line wires, as drawn
cw_g0 g0 vss 38f
cw_g1 g1 vss 49f
cw_g2 g2 vss 49f
cw_g3 g3 vss 49f
cw_g4 g4 vss 49f
cw_g5 g5 vss 50f
cw_g6 g6 vss 50f
cw_g7 g7 vss 54f
cw_g8 g8 vss 54f
cw_ckd ckd vss 33f

.ends slave
