* needs: strongarm
* needs-kit: sg13g2_nand2_1 sg13g2_inv_1 sg13g2_dfrbpq_1
* pd: bang-bang phase detector of the master line.
*   ref = tap0 (squared), dat = tap4 (squared), ck = clk_r, ck4 = clk_r / 4.
*   The StrongARM fires on ref's rising edge and asks whether dat has risen: dat still low is LATE (the line
*   is longer than one period), dat already high is EARLY. An SR latch holds the decision until the next
*   firing; a flop retimes it on the next rising edge of ck; a 4-bit shift register collects four decisions
*   at the input rate; a 4-bit hold register on ck4 presents them.
*   w = 1 means late. w0 is the OLDEST of the four decisions, w3 the newest.
* Timing: ref rises P + sq after ck (P <= 0.34 T), the latch settles ~0.1 ns later, so the retiming flop on
* the next ck rise has ~0.5 T of setup. The shift register runs on ck's FALLING edge (ckn): ck4's rising
* edge comes from the divider some 0.2 to 0.4 ns after ck's rising edge, so a shift on ck's rising edge
* would race the hold register; on the falling edge the words are steady for half a period either side.
* Flops: the kit's sg13g2_dfrbpq_1 at transistor level, reset tied inactive (RESET_B = vdd).
.subckt pd ref dat ck ck4 w0 w1 w2 w3 vdd vss
xsa  ref dat en ln vdd vss strongarm
* SR latch (NAND, active-low inputs): late = 1 after ln fell, 0 after en fell; holds during precharge
xl1  early en late vdd vss sg13g2_nand2_1
xl2  late  ln early vdd vss sg13g2_nand2_1
* retiming flop on ck's rising edge
xrt  r   ck  late vdd vdd vss sg13g2_dfrbpq_1
* shift register on ck's falling edge: s0 newest .. s3 oldest
xckn ckn ck vdd vss sg13g2_inv_1
xs0  s0  ckn r  vdd vdd vss sg13g2_dfrbpq_1
xs1  s1  ckn s0 vdd vdd vss sg13g2_dfrbpq_1
xs2  s2  ckn s1 vdd vdd vss sg13g2_dfrbpq_1
xs3  s3  ckn s2 vdd vdd vss sg13g2_dfrbpq_1
* hold register on ck4's rising edge: w0 oldest .. w3 newest
xh0  w0  ck4 s3 vdd vdd vss sg13g2_dfrbpq_1
xh1  w1  ck4 s2 vdd vdd vss sg13g2_dfrbpq_1
xh2  w2  ck4 s1 vdd vdd vss sg13g2_dfrbpq_1
xh3  w3  ck4 s0 vdd vdd vss sg13g2_dfrbpq_1
* wires inside the detector (about 10 um each; the latch outputs are kept equal)
cw_en   en   vss 1f
cw_ln   ln   vss 1f
cw_ckn  ckn  vss 3f
.ends
