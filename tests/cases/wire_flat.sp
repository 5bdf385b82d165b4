* ----------------------------------------------------------------------------------------------------
* wire_flat.sp  Output nets' wire in a flat extraction
* ----------------------------------------------------------------------------------------------------
.subckt blk in out tap4 vdd vss
X0 a in vss vss sg13_lv_nmos ad=90f as=90f pd=2u ps=2u w=1u l=0.13u pre_layout=0
X1 out a vss vss sg13_lv_nmos ad=90f as=90f pd=2u ps=2u w=1u l=0.13u pre_layout=0
C0 out vss 8f
C1 vdd out 3.5e-15
C2 out a 0.25f
C3 tap4 vss 2f
C4 tap4 out 1e-15 $ **FLOATING
C5 a vss 0.002p
C6 tap4
+ vdd 500a
C7 in vss 0f
.ends
* out 12.75 fF, tap4 3.5 fF, a 2.25 fF
