* ----------------------------------------------------------------------------------------------------
* units_flat.sp  Three parallel units, one drawn the other way
* ----------------------------------------------------------------------------------------------------
.subckt blk a b vbp vdd vss
X0 s vbp vdd vdd sg13_lv_pmos ad=60f as=40f pd=1u ps=0.8u w=0.15u l=1.5u pre_layout=0
X1 vdd vbp s vdd sg13_lv_pmos ad=40f as=60f pd=0.8u ps=1u w=0.15u l=1.5u pre_layout=0
X2 s vbp vdd vdd sg13_lv_pmos ad=30f as=40f pd=1u ps=0.8u w=0.15u l=1.5u pre_layout=0
X3 a s b vdd sg13_lv_pmos ad=10f as=10f pd=1u ps=1u w=0.4u l=0.13u pre_layout=0
X4 b vbp vss rppd l=39.5u w=0.5u
C0 a b 2f
C1 s vss 1f
.ends blk
