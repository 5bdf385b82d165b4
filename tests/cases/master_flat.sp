* ----------------------------------------------------------------------------------------------------
* master_flat.sp  Small flat master as Magic extracts it
* ----------------------------------------------------------------------------------------------------
.subckt master in tap0 tap4 ck4 ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss
X0 xe_m in vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X1 tap0 xe_m vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X2 xc1_xa_y tap0 vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X3 xc1_xa_s0 vbp vdd vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=1.5u pre_layout=0
X4 xc1_xa_y g0 xc1_xa_s0 vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X5 n1 xc1_xa_y vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X6 xc2_xa_y n1 vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X7 n2 xc2_xa_y vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X8 xc3_xa_y n2 vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X9 n3 xc3_xa_y vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X10 xc4_xa_y n3 vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X11 tap4 xc4_xa_y vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X12 n5 tap4 vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=1u l=0.13u pre_layout=0
X13 vss n1 vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=0.5u l=0.13u pre_layout=0
X14 vss n2 vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=0.5u l=0.13u pre_layout=0
X15 vbp vbp vdd vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=1.5u pre_layout=0
X16 vbp net_1 vss rppd l=39.5u w=0.5u
X28 ibias ibias vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=9u l=15u pre_layout=0
X17 xff0_m c0 vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X18 q0 ck4 xff0_m vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X19 g0 q0 vss vss sg13_lv_nmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X20 xc1_xa_y g1 xc1_xa_s1 vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X21 xc1_xa_y g2 xc1_xa_s2 vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X22 xc1_xa_y g3 xc1_xa_s3 vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X23 xc1_xa_y g4 xc1_xa_s4 vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X24 xc1_xa_y g5 xc1_xa_s5 vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X25 xc1_xa_y g6 xc1_xa_s6 vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X26 xc1_xa_y g7 xc1_xa_s7 vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
X27 xc1_xa_y g8 xc1_xa_s8 vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=0.13u pre_layout=0
C0 n1 xc2_xa_y 2f
C1 q0 xc1_xa_y 0.5f
C2 tap0 vss 3f
C3 n2 vss 1f
C4 tap4 vss 4f
C5 xc1_xa_y g0 1f
Rfloat0 net_9 0 1e15
.ends master
