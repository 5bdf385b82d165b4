* ----------------------------------------------------------------------------------------------------
* pd_ideal.sp  Ideal detector with a known 20 ps offset
* ----------------------------------------------------------------------------------------------------
* Stands in for pd in benches/pd_check.sp when its measurement is tested: dat is sampled 20 ps late,
* so the turn to late lies at tap4 - tap0 - T = -20 ps.
.subckt pd ref dat ck ck4 w0 w1 w2 w3 vdd vss

* bridges
aref [ref dat ck] [refd datd ckd] adcb
.model adcb adc_bridge(in_low={vdd/2-0.001} in_high={vdd/2+0.001} rise_delay=1e-15 fall_delay=1e-15)

* sampler: q = 1 when dat was high (early)
adly datd datl dly
.model dly d_buffer(rise_delay=20e-12 fall_delay=20e-12)
asmp datl refd NULL NULL q qb ff
.model ff d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 ic=0)

* precharged outputs, held decision, retiming flop
aen [refd q] end nand2
aln [refd qb] lnd nand2
.model nand2 d_nand(rise_delay=1e-15 fall_delay=1e-15)
art qb ckd NULL NULL rq NULL ff
adac [end lnd qb rq] [en ln late r] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)

* DC paths
ren   en   vss 1g
rln   ln   vss 1g
rlate late vss 1g
rr    r    vss 1g
rw0   w0   vss 1g
rw1   w1   vss 1g
rw2   w2   vss 1g
rw3   w3   vss 1g
rck4  ck4  vss 1g
.ends
