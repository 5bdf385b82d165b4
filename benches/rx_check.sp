rx_check
* ----------------------------------------------------------------------------------------------------
* rx_check.sp  Clock receiver duty, delay and edges
* ----------------------------------------------------------------------------------------------------
.param per=2.5n
* clk_r load: div4, the detector's retiming flop and clock inverter, the master's entry pair, the wire
.include sg13g2_stdcell.spice
vrx vrx 0 {vdd}
vdd vdd 0 {vdd}
vhalf vh 0 {vdd/2}
vlo  vl 0 {vdd*0.2}
vhi  vhh 0 {vdd*0.8}
vs src 0 pulse(0 {vdd} 0.5n 150p 150p {per/2-150p} {per})
rs src in 200
xrx in clk_r vrx 0 rx
xdiv clk_r ck4 vdd 0 div4
cw_ck4 ck4 0 68f
xrt r clk_r 0 vdd vdd 0 sg13g2_dfrbpq_1
xckn ckn clk_r vdd 0 sg13g2_inv_1
cw_clk_r clk_r 0 12f
* entry pair's first inverter (xschem/pair.sch)
xes et 0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xep em clk_r et vdd sg13_lv_pmos w=11.4u l=0.13u ng=5
xen em clk_r 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
.option method=trap
.control
set num_threads=1
tran 2p 16n
let v50=v(vh)[0]
let v20=v(vl)[0]
let v80=v(vhh)[0]
let per=2.5e-9
meas tran hi trig v(clk_r) val=$&v50 rise=3 targ v(clk_r) val=$&v50 fall=3
meas tran tplh trig v(in) val=$&v50 rise=3 targ v(clk_r) val=$&v50 rise=3
meas tran tphl trig v(in) val=$&v50 fall=3 targ v(clk_r) val=$&v50 fall=3
meas tran trr trig v(clk_r) val=$&v20 rise=3 targ v(clk_r) val=$&v80 rise=3
meas tran tff trig v(clk_r) val=$&v80 fall=3 targ v(clk_r) val=$&v20 fall=3
meas tran irx avg i(vrx) from=5.5n to=15.5n
let rx_duty_pct=hi/per*100
let rx_tplh_ps=tplh*1e12
let rx_tphl_ps=tphl*1e12
let rx_rise_ps=trr*1e12
let rx_fall_ps=tff*1e12
let rx_power_uw=-irx*v50*2*1e6
echo "rx_duty_pct = $&rx_duty_pct"
echo "rx_tplh_ps = $&rx_tplh_ps"
echo "rx_tphl_ps = $&rx_tphl_ps"
echo "rx_rise_ps = $&rx_rise_ps"
echo "rx_fall_ps = $&rx_fall_ps"
echo "rx_power_uw = $&rx_power_uw"
.endc
.end
