* needs: tspc_dff inv rx
* ----------------------------------------------------------------------------------------------------
* div4.sp  TSPC divide-by-four for the logic clock
* ----------------------------------------------------------------------------------------------------
.subckt div4 in out vdd vss

* toggles
* A toggle (d = qb) has no unused state: the next rising edges rebuild its nodes from its own output, so
* the divider starts by itself from any state (div4_check starts it from forced states, mid-rail too).
xa   qa  in  qa  vdd vss tspc_dff
xi   qa  cb  vdd vss inv
xb   qbb cb  qbb vdd vss tspc_dff

* output buffer: ~25 flop clocks, bridge and wire
xo   qbb out vdd vss rx

* wires
cw_cb  cb  vss 1f
cw_qbb qbb vss 1f
.ends
