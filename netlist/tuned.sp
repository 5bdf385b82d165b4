* needs: stage sq
* tuned: one delay cell = two starved stages in series, so each edge passes exactly one starved (slow) pull-up
* and one sharp NMOS pull-down. The internal node mid carries the same extra load as a cell output node in the
* lines (one sq dummy + a 5 fF wire estimate, plus the next stage's input), so both starved transitions see
* equal loads and the rise and fall delays match (R2).
.subckt tuned in out g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss
xs1 in mid g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss stage
xs2 mid out g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss stage
xqm mid midq vdd vss sq
cw_mid mid vss 5f
.ends tuned
