* needs: strongarm tspc_dff
* needs-kit: sg13g2_nand2_1 sg13g2_inv_1 sg13g2_dfrbpq_1 sg13g2_dfrbp_1
* pd: bang-bang phase detector of the master line.
*   ref = tap0 (squared), dat = tap4 (squared), ck = clk_r, ck4 = clk_r / 4.
*   The StrongARM fires on ref's rising edge and asks whether dat has risen: dat still low is LATE (the line
*   is longer than one period), dat already high is EARLY. An SR latch holds the decision until the next
*   firing; a flop retimes it on the next rising edge of ck; a 4-bit shift register collects four decisions
*   at the input rate; a 4-bit hold register on ck4 presents them.
*   w = 1 means late. w0 is the OLDEST of the four decisions, w3 the newest.
*   Latency: the newest decision in a word is the one taken at tap0's edge of input cycle m - 2, where cycle
*   m's clk_r edge makes the ck4 edge that loads the word (benches/pd_check.sp, chain_latency).
* Measured (benches/pd_check.sp, schematic, 400 MHz, taps through the master's sq sizes):
*   offset (tap4 - tap0 - T where the decision turns late): +0.8 ps tt, -0.4 ps slow, see the report for fast;
*   late window: late holds up to T + 1.20 ns tt (1.17 ns slow), i.e. tap4's low time less ~50 ps;
*   power 78 uW tt (69 slow) during a 40-decision pattern.
* Timing: ref rises P + sq after ck (P <= 0.34 T); the SR latch output settles within ~0.4 ns of it for a
* skew 1.5 ps or more from the flip (~0.9 ns within 0.1 ps of it, tt), and the retiming flop on the next ck
* rise waits T - P - sq for it. The shift register runs on ck's FALLING edge (ckn): ck4's rising edge comes
* from the divider 0.28 to 0.54 ns after ck's rising edge (div4_check), so a shift on ck's rising edge would
* race the hold register; on the falling edge the words are steady for half a period either side.
* Flops: the retiming flop and the hold register are the kit's sg13g2_dfrbpq_1 / sg13g2_dfrbp_1 at
* transistor level, reset tied inactive (RESET_B = vdd). The shift register is four TSPC flops (tspc_dff,
* 9 devices each, output inverted): a kit flop costs ~12 uW at 400 MHz in its own clock buffers, a TSPC
* stage about a quarter of that. Their outputs alternate in sense (s0 = not r, s1 = r one cycle later, ...);
* the hold flops on the inverted ones take Q_N, so every w is 1 for late.
.subckt pd ref dat ck ck4 w0 w1 w2 w3 vdd vss
xsa  ref dat en ln vdd vss strongarm
* SR latch (NAND, active-low inputs): late = 1 after ln fell, 0 after en fell; holds during precharge
xl1  early en late vdd vss sg13g2_nand2_1
xl2  late  ln early vdd vss sg13g2_nand2_1
* retiming flop on ck's rising edge
xrt  r   ck  late vdd vdd vss sg13g2_dfrbpq_1
* shift register on ck's falling edge (TSPC on ckn's rising edge): s0 newest .. s3 oldest;
* s0 and s2 hold the inverse of a decision, s1 and s3 the decision itself
xckn ckn ck vdd vss sg13g2_inv_1
xs0  r  ckn s0 vdd vss tspc_dff
xs1  s0 ckn s1 vdd vss tspc_dff
xs2  s1 ckn s2 vdd vss tspc_dff
xs3  s2 ckn s3 vdd vss tspc_dff
* hold register on ck4's rising edge: w0 oldest .. w3 newest (Q_N where the stage holds an inverse)
xh0  w0       ck4 s3 vdd vdd vss sg13g2_dfrbpq_1
xh1  h1p w1   ck4 s2 vdd vdd vss sg13g2_dfrbp_1
xh2  w2       ck4 s1 vdd vdd vss sg13g2_dfrbpq_1
xh3  h3p w3   ck4 s0 vdd vdd vss sg13g2_dfrbp_1
* wires inside the detector (about 10 um each; the latch outputs are kept equal)
cw_en   en   vss 1f
cw_ln   ln   vss 1f
cw_ckn  ckn  vss 3f
.ends
