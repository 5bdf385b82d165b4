* needs: tspc_dff inv rx
* div4: clk_r / 4 for the logic, the code registers and the detector's hold register.
* Two TSPC toggle stages in ripple. A toggle (d = qb) has no unused state: whatever its nodes hold, the
* next rising edges rebuild x, y and qb from its own output, so the divider starts by itself from any
* state (benches/div4_check.sp runs it from forced states, mid-rail included). Both edges of out follow
* rising edges of the first stage's output, so out's duty is set by the output buffer alone, not by the
* input's duty. Nothing here passes a tuned cell: no line code can stop the logic's clock.
.subckt div4 in out vdd vss
* first toggle at the input rate
xa   qa  in  qa  vdd vss tspc_dff
* static inverter: keeps the second stage's clock gates off the dynamic node qa and gives it sharp edges
xi   qa  cb  vdd vss inv
* second toggle on cb's rising edges, i.e. every second input cycle
xb   qbb cb  qbb vdd vss tspc_dff
* output buffer: the two-inverter receiver cell (P/N set for equal rise and fall, 2u/2.6u final stage)
* drives ~25 flop clock pins, the d_cosim bridge and the ck4 wire (about 60 to 90 fF)
xo   qbb out vdd vss rx
* the short wires between the two stages and into the buffer
cw_cb  cb  vss 1f
cw_qbb qbb vss 1f
.ends
