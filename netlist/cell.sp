* ----------------------------------------------------------------------------------------------------
* cell.sp  Tuned delay cell: two starved stages, restoring pair
* ----------------------------------------------------------------------------------------------------
* needs: stage pair
.subckt cell in out g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss

* stages
xa in a b g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss stage
xb a b p g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss stage

* restoring pair
xr b p out vdd vss pair

* dummy completion gate on a, as b carries stage A's
xda vdd a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1

.ends cell
