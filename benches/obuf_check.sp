obuf_check
* ----------------------------------------------------------------------------------------------------
* obuf_check.sp  Receiver and output buffer duty into 0.5 pF
* ----------------------------------------------------------------------------------------------------
.param per=2.5n
vrx  vrx 0 {vdd}
vob  vob 0 {vdd}
vhalf vh 0 {vdd/2}
vlo  vl 0 {vdd*0.2}
vhi  vhh 0 {vdd*0.8}
vs src 0 pulse(0 {vdd} 0.5n 150p 150p {per/2-150p} {per})
rs src in 200
xrx in a vrx 0 rx
* the slave's entry cell would load the receiver; here the buffer itself does
cw_a a 0 4f
xob a out vob 0 obuf
* the lane's capture flops: 0.5 pF of kit MIM capacitor (18.26 um square, 1.5 fF/um2)
xcl out 0 cap_cmim w=18.26u l=18.26u m=1
* a copy of the first stage alone, for its DC threshold
xtr td tq vob 0 obuf_in
vtd td 0 0
.option method=trap
.control
set num_threads=1
tran 2p 16n
let v50=v(vh)[0]
let v20=v(vl)[0]
let v80=v(vhh)[0]
let per=2.5e-9
meas tran hra trig v(a) val=$&v50 rise=3 targ v(a) val=$&v50 fall=3
meas tran hob trig v(out) val=$&v50 rise=3 targ v(out) val=$&v50 fall=3
meas tran trr trig v(out) val=$&v20 rise=3 targ v(out) val=$&v80 rise=3
meas tran tff trig v(out) val=$&v80 fall=3 targ v(out) val=$&v20 fall=3
meas tran tplh trig v(a) val=$&v50 rise=3 targ v(out) val=$&v50 rise=3
meas tran tphl trig v(a) val=$&v50 fall=3 targ v(out) val=$&v50 fall=3
meas tran iob avg i(vob) from=5.5n to=15.5n
meas tran irx avg i(vrx) from=5.5n to=15.5n
let rx_duty_pct=hra/per*100
let rxob_duty_pct=hob/per*100
let obuf_rise_ps=trr*1e12
let obuf_fall_ps=tff*1e12
let obuf_tplh_ps=tplh*1e12
let obuf_tphl_ps=tphl*1e12
let obuf_power_uw=-iob*v50*2*1e6
let rx_power_uw=-irx*v50*2*1e6
echo "rx_duty_pct = $&rx_duty_pct"
echo "rxob_duty_pct = $&rxob_duty_pct"
echo "obuf_rise_ps = $&obuf_rise_ps"
echo "obuf_fall_ps = $&obuf_fall_ps"
echo "obuf_tplh_ps = $&obuf_tplh_ps"
echo "obuf_tphl_ps = $&obuf_tphl_ps"
echo "obuf_power_uw = $&obuf_power_uw"
echo "rx_power_uw = $&rx_power_uw"
dc vtd 0 1.3 0.001
meas dc trip when v(tq)=v(td)
let obuf_trip_v=trip
echo "obuf_trip_v = $&obuf_trip_v"
.endc
.end
