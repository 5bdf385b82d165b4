* Ennea-Strobe analog top: the six blocks joined. The logic (rtl/, co-simulated in the benches) sits outside:
* it takes ck4 and the detector word w0..w3 and returns the code c0..c8 (1 turns a switch on).
*
* clk_in -[rx]- clk_r -+- master (P C1..C4 L) -- tap0, tap4 -> pd -> w0..w3
*                      +- div4 -> ck4 (logic, code registers, pd hold register)
* dqs_in -[rx]- dqs_r -- slave (P, S) -- sout -[obuf]- dqs_out (capture flops, 0.5 pF, in the bench)
*
* Wire loads are estimates, named cw_*, for a block floor plan about 150 um across; they go once the blocks
* are drawn and extracted.
.subckt strobe_analog clk_in dqs_in dqs_out ck4 w0 w1 w2 w3 c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss
xrxc   clk_in clk_r vdd vss rx
xrxs   dqs_in dqs_r vdd vss rx
xm     clk_r tap0 tap4 ck4 c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss master
xs     dqs_r sin sout ck4 c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss slave
xpd    tap0 tap4 clk_r ck4 w0 w1 w2 w3 vdd vss pd
xdiv   clk_r ck4 vdd vss div4
xob    sout dqs_out vdd vss obuf
* clk_r: about 100 um of metal 2 from the receiver to the master, the divider and the detector flops
cw_clk_r clk_r vss 12f
* dqs_r: about 30 um from the strobe receiver to the slave's entry cell
cw_dqs_r dqs_r vss 4f
* taps: about 20 um each from the master's squaring buffers to the detector, routed side by side
cw_tap0 tap0 vss 3f
cw_tap4 tap4 vss 3f
* ck4: about 150 um to both lines' code registers and the detector's hold register
cw_ck4 ck4 vss 18f
* sout: its wire estimate is inside the slave, equal to a master cell output's (R2), with obuf adjacent
.ends
