* needs: strongarm tspc_dff
* needs-kit: sg13g2_nor2_1 sg13g2_inv_1 sg13g2_dfrbpq_1 sg13g2_dfrbp_1
* ----------------------------------------------------------------------------------------------------
* pd.sp  Bang-bang phase detector on tap0 and tap4
* ----------------------------------------------------------------------------------------------------
.subckt pd ref dat ck ck4 w0 w1 w2 w3 vdd vss

* sampler: sl pulses when dat is still low at ref's rise (late), se when high
xsa  ref dat se sl en ln vdd vss strongarm

* SR latch
* An unresolved sampler raises neither set input, so the latch keeps the last decision at a full level
* until the next firing; the retiming flop never sees a half-set latch.
xl1  late  se early vdd vss sg13g2_nor2_1
xl2  early sl late  vdd vss sg13g2_nor2_1

* retiming flop on ck
xrt  r   ck  late vdd vdd vss sg13g2_dfrbpq_1

* shift register on ck falling
* ck4 rises 0.28 to 0.54 ns after ck (div4), so a shift on ck's rising edge would race the hold register.
* Stages alternate in sense: s0 and s2 hold inverted decisions.
xckn ckn ck vdd vss sg13g2_inv_1
xs0  r  ckn s0 vdd vss tspc_dff
xs1  s0 ckn s1 vdd vss tspc_dff
xs2  s1 ckn s2 vdd vss tspc_dff
xs3  s2 ckn s3 vdd vss tspc_dff

* hold register on ck4 (w0 oldest)
xh0  w0       ck4 s3 vdd vdd vss sg13g2_dfrbpq_1
xh1  h1p w1   ck4 s2 vdd vdd vss sg13g2_dfrbp_1
xh2  w2       ck4 s1 vdd vdd vss sg13g2_dfrbpq_1
xh3  h3p w3   ck4 s0 vdd vdd vss sg13g2_dfrbp_1

* wires
cw_se   se   vss 1f
cw_sl   sl   vss 1f
cw_ckn  ckn  vss 3f
.ends
