* ----------------------------------------------------------------------------------------------------
* blocks.sp  Behavioural stand-ins of the blocks for make behav
* ----------------------------------------------------------------------------------------------------
* Same names, ports and probed nodes as the transistor blocks (n0 after E, n1..n4 after C1..C4, n5 after
* L). Ideal sources and XSPICE gates stand here only, never in the product netlist.
* Every node has 1 Gohm to ground so that the operating point has a path.
.param CB=100f IU=0.55u RDN=300 VTH=0.6

.subckt behav_stage in out vdd vss n=200
b1 vdd out i = 0.5*(1-tanh((v(in,vss)-VTH)/0.03)) * IU*n * tanh(max(v(vdd,out),0)/0.05)
+ - 0.5*(1+tanh((v(in,vss)-VTH)/0.03)) * v(out,vss)/RDN
c1 out vss {CB}
rdc out vss 1g
.ends

* a behavioural code register on ck4 and the switches' weight sum as a voltage (1 mV a unit)
.subckt behav_code ck4 c0 c1 c2 c3 c4 c5 c6 c7 c8 nsum vss
aadc [ck4 c0 c1 c2 c3 c4 c5 c6 c7 c8 vstart] [dck4 d0 d1 d2 d3 d4 d5 d6 d7 d8 dstart] bh_adc

* one load at 0.2 ns besides ck4
* The transistor register starts from its inputs at the operating point; a register left at zero would
* hold the line near a code of 1 until the first ck4 edge.
vstart vstart vss pulse(0 1 0.2n 10p 10p 0.2n 1)
aor [dck4 dstart] dck bh_or
.model bh_or d_or(rise_delay=1p fall_delay=1p)
.model bh_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
aff0 d0 dck NULL NULL q0 nq0 bh_dff
aff1 d1 dck NULL NULL q1 nq1 bh_dff
aff2 d2 dck NULL NULL q2 nq2 bh_dff
aff3 d3 dck NULL NULL q3 nq3 bh_dff
aff4 d4 dck NULL NULL q4 nq4 bh_dff
aff5 d5 dck NULL NULL q5 nq5 bh_dff
aff6 d6 dck NULL NULL q6 nq6 bh_dff
aff7 d7 dck NULL NULL q7 nq7 bh_dff
aff8 d8 dck NULL NULL q8 nq8 bh_dff
* register and switch drivers about 0.3 ns, as on transistors
.model bh_dff d_dff(clk_delay=300p set_delay=300p reset_delay=300p rise_delay=1p fall_delay=1p ic=0)
adac [q0 q1 q2 q3 q4 q5 q6 q7 q8] [a0 a1 a2 a3 a4 a5 a6 a7 a8] bh_dac
.model bh_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bsum nsum vss v = 1m*(v(a0)+2*v(a1)+4*v(a2)+8*v(a3)+16*v(a4)+32*v(a5)+48*v(a6)+96*v(a7)+192*v(a8))
.ends

.subckt behav_cell in out nsum vdd vss
b1 vdd m i = 0.5*(1-tanh((v(in,vss)-VTH)/0.03)) * IU*max(v(nsum,vss)*1000,1) * tanh(max(v(vdd,m),0)/0.05)
+ - 0.5*(1+tanh((v(in,vss)-VTH)/0.03)) * v(m,vss)/RDN
c1 m vss {CB}
rdc1 m vss 1g
b2 vdd out i = 0.5*(1-tanh((v(m,vss)-VTH)/0.03)) * IU*max(v(nsum,vss)*1000,1) * tanh(max(v(vdd,out),0)/0.05)
+ - 0.5*(1+tanh((v(m,vss)-VTH)/0.03)) * v(out,vss)/RDN
c2 out vss {CB}
rdc2 out vss 1g
.ends

* about 25 ps into its own load, so that edge pairs keep their order
.subckt behav_buf in out vdd vss
b1 m vss v = v(vdd,vss)*0.5*(1+tanh((v(in,vss)-VTH)/0.02))
r1 m out 1k
c1 out vss 20f
.ends

.subckt rx in out vdd vss
x1 in out vdd vss behav_buf
.ends

.subckt master in tap0 tap4 ck4 ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss
xcode ck4 c0 c1 c2 c3 c4 c5 c6 c7 c8 nsum vss behav_code
xe in n0 vdd vss behav_buf
xc1 n0 n1 nsum vdd vss behav_cell
xc2 n1 n2 nsum vdd vss behav_cell
xc3 n2 n3 nsum vdd vss behav_cell
xc4 n3 n4 nsum vdd vss behav_cell
xl n4 n5 nsum vdd vss behav_cell
xs0 n0 tap0 vdd vss behav_buf
xs4 n4 tap4 vdd vss behav_buf
* bias, and the lane's current
bvbp vbp vss v = 0.5*v(vdd,vss)
ribias ibias vss 1g
.ends

.subckt slave in sin sout ck4 ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss
xcode ck4 c0 c1 c2 c3 c4 c5 c6 c7 c8 nsum vss behav_code
xe in sin vdd vss behav_buf
xs sin sout nsum vdd vss behav_cell
xl sout sl nsum vdd vss behav_cell
rvbp ibias vdd 1g
.ends

.subckt pd ref dat ck ck4 w0 w1 w2 w3 vdd vss
aadc [ref dat ck ck4] [dref ddat dck dck4] bh_adc
.model bh_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)

* sampler and latch: late when dat is still low at ref's rise
asa ddat dref NULL NULL dearly dlate bh_dff

* retiming flop on ck
art dlate dck NULL NULL dr ndr bh_dff

* shift register on ck falling (s0 newest)
ainv dck dckn bh_inv
.model bh_inv d_inverter(rise_delay=10p fall_delay=10p)
as0 dr dckn NULL NULL s0 ns0 bh_dff
as1 s0 dckn NULL NULL s1 ns1 bh_dff
as2 s1 dckn NULL NULL s2 ns2 bh_dff
as3 s2 dckn NULL NULL s3 ns3 bh_dff

* hold register on ck4 (w0 oldest)
ah0 s3 dck4 NULL NULL h0 nh0 bh_dff
ah1 s2 dck4 NULL NULL h1 nh1 bh_dff
ah2 s1 dck4 NULL NULL h2 nh2 bh_dff
ah3 s0 dck4 NULL NULL h3 nh3 bh_dff
.model bh_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
adac [h0 h1 h2 h3 dlate dr] [w0 w1 w2 w3 late r] bh_dac
.model bh_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.ends

.subckt div4 in out vdd vss
aadc [in] [din] bh_adc
.model bh_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
af1 nq1 din NULL NULL q1 nq1 bh_dff
af2 nq2 q1 NULL NULL q2 nq2 bh_dff
.model bh_dff d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=0)
adac [q2] [out] bh_dac
.model bh_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=40p t_fall=40p)
.ends

.subckt obuf in out vdd vss
x1 in out vdd vss behav_buf
.ends

.subckt dqe in out vdd vss
x1 in m vdd vss behav_buf
x2 m out vdd vss behav_buf
.ends
