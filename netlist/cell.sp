* ----------------------------------------------------------------------------------------------------
* cell.sp  Tuned delay cell: two starved stages, restoring pair
* ----------------------------------------------------------------------------------------------------
* needs: stage_a stage pair
.subckt cell in out g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss

* stages
xa in a b g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss stage_a
xb a b p g0 g1 g2 g3 g4 g5 g6 g7 g8 vbp vdd vss stage

* restoring pair
xr b p out vdd vss pair

* load dummies on a
* b carries the pair's larger first input and stage B's MN1 drain, a carries stage B's input and the
* smaller MN1 of stage A: the gate and drain dummies make up the difference, so both ramps see one node.
xdag vdd a vdd vdd sg13_lv_pmos w=7.395u l=0.13u ng=3 m=1
xdad a vss vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1

.ends cell
